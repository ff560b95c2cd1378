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
