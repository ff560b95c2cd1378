import math

import numpy as np
import pytest

from ridbp import inband
from ridbp.measure import MeasureError

RATE = 200e6
CENTRE = 50e6
BAND = 1e6
COUNT = 8192
TONE = CENTRE + 3 * RATE / 4096


def sine(amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency / RATE * np.arange(COUNT) + phase)


def test_known_interferer_sets_the_sndr():
    values = sine(0.5, TONE) + sine(0.005, CENTRE - 0.3e6, 1.0)
    found = inband.band_spectrum(values, TONE, RATE, CENTRE, BAND)
    assert found.sndr_db == pytest.approx(40.0, abs=0.2)
    assert found.tone == pytest.approx(0.5, rel=1e-3)


def test_interferer_outside_the_band_is_not_counted():
    # at 0.8 MHz from the centre it lies outside a 1 MHz band, and inside a band twice as wide
    values = sine(0.5, TONE) + sine(0.005, CENTRE + 0.8e6) + sine(5e-5, CENTRE - 0.2e6)
    found = inband.band_spectrum(values, TONE, RATE, CENTRE, BAND)
    wide = inband.band_spectrum(values, TONE, RATE, CENTRE, 2 * BAND)
    assert found.sndr_db > 75
    assert wide.sndr_db == pytest.approx(40.0, abs=0.3)


def test_third_harmonic_alias():
    alias = RATE - 3 * TONE
    values = sine(0.5, TONE) + sine(0.0025, alias, 0.3)
    found = inband.band_spectrum(values, TONE, RATE, CENTRE, BAND)
    assert found.harmonic_dbc == pytest.approx(20 * math.log10(0.0025 / 0.5), abs=0.1)


@pytest.mark.parametrize("shift", [0.3e6, -0.3e6])
def test_notch_follows_shaped_noise(shift):
    # white noise through 1 - 2 cos(theta) z^-1 + z^-2, which has its zeros at the notch
    count = 16 * COUNT
    notch = CENTRE + shift
    theta = 2 * np.pi * notch / RATE
    white = np.random.default_rng(7).standard_normal(count)
    shaped = white.copy()
    shaped[1:] -= 2 * math.cos(theta) * white[:-1]
    shaped[2:] += white[:-2]
    values = 0.01 * shaped + 0.5 * np.sin(2 * np.pi * TONE / RATE * np.arange(count))
    found = inband.band_spectrum(values, TONE, RATE, CENTRE, BAND)
    assert found.notch_hz == pytest.approx(notch, abs=50e3)


def test_ideal_loop_shapes_its_noise_away_from_the_band():
    amplitude = 0.5
    bits = inband.ideal_loop(amplitude, TONE, 16384 + 200, RATE)[200:]
    assert set(np.unique(bits)) == {-1.0, 1.0}
    found = inband.band_spectrum(bits, TONE, RATE, CENTRE, BAND)
    assert found.tone == pytest.approx(amplitude, rel=0.02)
    assert 50 < found.sndr_db < 62
    assert abs(found.notch_hz - CENTRE) < 0.2e6


@pytest.mark.parametrize("values", [
    np.zeros(100),
    np.full(COUNT, np.nan),
    np.ones((64, 64)),
])
def test_garbled_record_fails(values):
    with pytest.raises(MeasureError):
        inband.band_spectrum(values, TONE, RATE, CENTRE, BAND)


def test_tone_outside_the_band_fails():
    with pytest.raises(MeasureError):
        inband.band_spectrum(sine(0.5, CENTRE + 2e6), CENTRE + 2e6, RATE, CENTRE, BAND)


def test_band_narrower_than_the_resolution_fails():
    with pytest.raises(MeasureError):
        inband.band_spectrum(sine(0.5, TONE)[:512], TONE, RATE, CENTRE, BAND)


LONG = 65536
RESOLUTION = RATE / LONG
COHERENT = CENTRE + 49 * RESOLUTION


def long_sine(amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency / RATE * np.arange(LONG) + phase)


def test_hann_sndr_of_a_known_interferer():
    values = long_sine(0.5, COHERENT) + long_sine(0.005, CENTRE - 0.3e6, 1.0)
    assert inband.hann_sndr(values, COHERENT, RATE, CENTRE, BAND).sndr_db == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("offset, counted", [(0.45e6, True), (-0.45e6, True), (0.55e6, False), (-0.55e6, False)])
def test_hann_sndr_band_edges(offset, counted):
    # a band twice as wide would count the interferers at 0.55 MHz, one half as wide would miss 0.45 MHz
    values = long_sine(0.5, COHERENT) + long_sine(0.005, CENTRE + offset, 0.7) + long_sine(5e-5, CENTRE + 0.1e6)
    found = inband.hann_sndr(values, COHERENT, RATE, CENTRE, BAND).sndr_db
    if counted:
        assert found == pytest.approx(40.0, abs=0.1)
    else:
        assert found == pytest.approx(80.0, abs=0.5)


def test_hann_sndr_leaves_out_only_the_tone():
    # an interferer six bins from the tone has its main lobe outside the tone's and is counted
    values = long_sine(0.5, COHERENT) + long_sine(0.005, COHERENT + 6 * RESOLUTION, 0.2)
    assert inband.hann_sndr(values, COHERENT, RATE, CENTRE, BAND).sndr_db == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("tone", [CENTRE + 49.5 * RESOLUTION, CENTRE + 0.6e6])
def test_hann_sndr_refuses_a_tone_it_cannot_measure(tone):
    with pytest.raises(MeasureError):
        inband.hann_sndr(long_sine(0.5, tone), tone, RATE, CENTRE, BAND)


def test_hann_sndr_refuses_garbled_bits():
    values = long_sine(0.5, COHERENT)
    values[10] = np.nan
    with pytest.raises(MeasureError):
        inband.hann_sndr(values, COHERENT, RATE, CENTRE, BAND)


@pytest.mark.parametrize("shift", [0.2e6, -0.2e6])
def test_least_noise_follows_the_notch_of_several_spectra(shift):
    theta = 2 * np.pi * (CENTRE + shift) / RATE
    spectra = []
    for seed, offset in enumerate((-81, 49)):
        white = np.random.default_rng(seed).standard_normal(LONG)
        shaped = white.copy()
        shaped[1:] -= 2 * np.cos(theta) * white[:-1]
        shaped[2:] += white[:-2]
        tone = CENTRE + offset * RESOLUTION
        spectra.append(inband.hann_sndr(long_sine(1.0, tone) + 0.01 * shaped, tone, RATE, CENTRE, BAND))
    assert inband.least_noise(spectra, CENTRE, BAND) == pytest.approx(CENTRE + shift, abs=0.03e6)


def test_least_noise_needs_spectra():
    with pytest.raises(MeasureError):
        inband.least_noise([], CENTRE, BAND)
