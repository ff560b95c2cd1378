import math

import numpy as np
import pytest

from ridbp import measure
from ridbp.measure import MeasureError


def test_sample_bits_reads_levels():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.8, 1.8, 0.0])
    bits = measure.sample_bits(times, values, [0.0, 1.5, 3.0], 0.9, 0.3)
    assert list(bits) == [-1, 1, -1]


def test_sample_bits_refuses_mid_level():
    with pytest.raises(MeasureError, match="no valid level"):
        measure.sample_bits([0, 1], [0, 1.8], [0.5], 0.9, 0.3)


def test_sample_bits_refuses_instant_outside():
    with pytest.raises(MeasureError):
        measure.sample_bits([0, 1], [0, 1.8], [2.0], 0.9, 0.3)


def square_wave_bits(count, cycle, amplitude):
    # a tone of known amplitude, one-bit quantised by first-order noise shaping
    n = np.arange(count)
    signal = amplitude * np.sin(2 * np.pi * cycle * n / count + 0.3)
    bits = np.empty(count)
    integrator = 0.0
    for index, value in enumerate(signal):
        bits[index] = 1.0 if integrator >= 0 else -1.0
        integrator += value - bits[index]
    return bits


def test_hann_tone_of_sine():
    count, cycle = 512, 129
    n = np.arange(count)
    sine = 0.5 * np.cos(2 * np.pi * cycle * n / count)
    # a sine is no bit stream, so check the amplitude arithmetic on the private path
    window = 0.5 - 0.5 * np.cos(2 * np.pi * n / count)
    assert 2 * abs(np.sum(window * sine * np.exp(-2j * np.pi * cycle * n / count))) / window.sum() == pytest.approx(0.5)
    bits = square_wave_bits(count, 16, 0.5)
    assert measure.hann_tone(bits, 16) == pytest.approx(0.5, abs=0.02)
    assert measure.hann_tone(square_wave_bits(count, 16, 0.25), 16) == pytest.approx(0.25, abs=0.02)


def test_hann_tone_refuses_non_bits_and_bad_bin():
    with pytest.raises(MeasureError):
        measure.hann_tone(np.zeros(512), 129)
    with pytest.raises(MeasureError):
        measure.hann_tone(np.ones(512), 300)


def test_level_error():
    assert measure.level_error_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-3)
    assert measure.level_error_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.level_error_db(0.0, 1.0)


def test_longest_run_both_orders():
    first = [1, 1, 1, -1, -1, 1, -1, -1, -1, -1, -1]
    assert measure.longest_run(first) == 5
    assert measure.longest_run(first[::-1]) == 5
    assert measure.longest_run([1, -1] * 8) == 1
    assert measure.longest_run([1] * 9) == 9
    with pytest.raises(MeasureError):
        measure.longest_run([])


def second_order(frequencies, centre, quality):
    s = 2j * np.pi * frequencies
    w0 = 2 * np.pi * centre
    return s * w0 / quality / (s * s + s * w0 / quality + w0 * w0)


def test_resonance_of_known_pole_pair():
    frequencies = np.linspace(45e6, 55e6, 4001)
    centre, quality = measure.resonance(frequencies, second_order(frequencies, 50.1e6, 200))
    assert centre == pytest.approx(50.1e6, rel=1e-5)
    assert quality == pytest.approx(200, rel=0.02)


def test_resonance_sign_of_damping():
    frequencies = np.linspace(45e6, 55e6, 4001)
    centre, quality = measure.resonance(frequencies, second_order(frequencies, 50e6, -150))
    assert quality == pytest.approx(-150, rel=0.02)


def test_resonance_refuses_edge_peak():
    frequencies = np.linspace(45e6, 49e6, 101)
    with pytest.raises(MeasureError, match="edge"):
        measure.resonance(frequencies, second_order(frequencies, 50e6, 100))


def test_trim_search_predicts_code():
    def frequency(code):
        return 50e6 / ((0.70 + 0.75 * code / 255) / 1.02)

    coarse = {code: frequency(code) for code in (0, 64, 128, 192, 255)}
    predicted = measure.predict_code(coarse, 50e6)
    best = min(range(256), key=lambda code: abs(frequency(code) - 50e6))
    assert abs(predicted - best) <= 1
    fine = {code: frequency(code) for code in range(predicted - 2, predicted + 3)}
    assert measure.nearest_code(fine, 50e6) == best


def test_nearest_code_both_orders():
    assert measure.nearest_code({10: 50.2e6, 11: 49.9e6}, 50e6) == 11
    assert measure.nearest_code({11: 49.9e6, 10: 50.2e6}, 50e6) == 11
    assert measure.nearest_code({10: 49.9e6, 11: 50.2e6}, 50e6) == 10
    with pytest.raises(MeasureError):
        measure.nearest_code({}, 50e6)


def test_trim_search_refuses_rising_resonance():
    with pytest.raises(MeasureError):
        measure.predict_code({0: 40e6, 255: 60e6}, 50e6)


def two_pole_loop(frequencies, gain, first, second):
    s = 2j * np.pi * frequencies
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_known_loop():
    frequencies = np.logspace(1, 10, 3601)
    # unity crossing well past the first pole, at the second pole: 45 degrees
    gain, first = 1e4, 1e3
    second = gain * first / math.sqrt(2)
    margin = measure.phase_margin(frequencies, two_pole_loop(frequencies, gain, first, second))
    assert margin == pytest.approx(45.0, abs=1.0)
    wide = measure.phase_margin(frequencies, two_pole_loop(frequencies, gain, first, 10 * gain * first))
    assert wide == pytest.approx(84.3, abs=1.0)


def test_phase_margin_refuses_positive_feedback():
    frequencies = np.logspace(1, 10, 3601)
    with pytest.raises(MeasureError, match="sign"):
        measure.phase_margin(frequencies, -two_pole_loop(frequencies, 1e4, 1e3, 1e7))


def test_phase_margin_refuses_no_crossing():
    frequencies = np.logspace(1, 5, 401)
    with pytest.raises(MeasureError, match="never"):
        measure.phase_margin(frequencies, two_pole_loop(frequencies, 1e4, 1e3, 1e9))


def two_tone(first, second, third_order, samples=4000, duration=4e-6):
    times = np.arange(samples) * duration / samples
    drive = 0.1 * np.sin(2 * np.pi * first * times) + 0.1 * np.sin(2 * np.pi * second * times)
    return times, drive - third_order * drive ** 3


def test_intermodulation_of_cubic():
    # a cubic a3 x^3 with tones of amplitude A gives sidebands 3/4 a3 A^3 beside tones near A
    first, second = 49.5e6, 50.5e6
    times, values = two_tone(first, second, 0.4)
    lower, upper = measure.intermodulation(times, values, first, second)
    expected = 20 * math.log10(0.75 * 0.4 * 0.1 ** 3 / 0.1)
    assert lower == pytest.approx(expected, abs=0.3)
    assert upper == pytest.approx(expected, abs=0.3)
    stronger, _ = measure.intermodulation(*two_tone(first, second, 0.8), first, second)
    assert stronger == pytest.approx(expected + 6.02, abs=0.3)


def test_intermodulation_sidebands_apart():
    first, second = 49.5e6, 50.5e6
    times, values = two_tone(first, second, 0.4)
    values = values + 1e-3 * np.sin(2 * np.pi * (2 * second - first) * times)
    lower, upper = measure.intermodulation(times, values, first, second)
    assert upper > lower + 1
    values = two_tone(first, second, 0.4)[1] + 1e-3 * np.sin(2 * np.pi * (2 * first - second) * times)
    lower, upper = measure.intermodulation(times, values, first, second)
    assert lower > upper + 1


def test_intermodulation_refuses_partial_periods():
    times, values = two_tone(49.5e6, 50.5e6, 0.4, duration=4.01e-6)
    with pytest.raises(MeasureError, match="whole number"):
        measure.intermodulation(times, values, 49.5e6, 50.5e6)


def test_intermodulation_refuses_uneven_sampling():
    times, values = two_tone(49.5e6, 50.5e6, 0.4)
    times = times.copy()
    times[10] += 1e-12
    with pytest.raises(MeasureError, match="uniformly"):
        measure.intermodulation(times, values, 49.5e6, 50.5e6)


def ringing(growth_db, periods=210, kick=0.008, frequency=50e6, quiet=20, before=0.0):
    period = 1 / frequency
    times = np.arange(-quiet * period, periods * period, period / 40)
    envelope = kick * 10 ** (growth_db / 20 * times / times[-1])
    envelope = np.where(times < 0, before, envelope)
    return times, envelope * np.sin(2 * np.pi * frequency * times)


def decay(times, values):
    return measure.decay_db(times, values, -1e-9, 0.0, 50e6)


def test_decay_of_known_envelope():
    times, values = ringing(-27.0)
    assert decay(times, values) == pytest.approx(27.0, abs=0.8)


def test_decay_of_growing_envelope_is_negative():
    times, values = ringing(+3.0, kick=0.002)
    assert decay(times, values) == pytest.approx(-3.0, abs=0.8)


def test_oscillation_before_the_kick_reads_negative():
    # a limit cycle of 40 mV that was there before a kick reads against the 10 mV limit
    times, values = ringing(0.0, kick=0.040, before=0.040)
    assert decay(times, values) == pytest.approx(-12.04, abs=0.3)


def test_decaying_start_up_before_the_kick_is_no_oscillation():
    times, values = ringing(-30.0, kick=0.008, before=0.002)
    assert decay(times, values) > 0


def test_decay_refuses_large_kick_and_short_record():
    times, values = ringing(-20.0, kick=0.3)
    with pytest.raises(MeasureError, match="kick"):
        decay(times, values)
    times, values = ringing(-20.0, periods=100)
    with pytest.raises(MeasureError, match="periods"):
        decay(times, values)
    times, values = ringing(-20.0, quiet=2)
    with pytest.raises(MeasureError, match="before the kick"):
        decay(times, values)


def dac_waveforms(extra_rise, extra_fall, count=300, seed=5):
    # NRZ current of 20 uA following a random bit, with an extra pulse of charge after each edge
    period, step, full = 5e-9, 10e-12, 20e-6
    bits = np.random.default_rng(seed).choice([-1.0, 1.0], count)
    times = np.arange(0, count * period, step)
    clock = np.where((times % period) < period / 2, 1.8, 0.0)
    delayed = np.floor((times - 0.4e-9) / period).clip(0).astype(int)
    level = bits[delayed]
    current = full * level
    for k in range(1, count):
        edge = k * period + 0.4e-9
        inside = (times >= edge) & (times < edge + 0.2e-9)
        if bits[k] > bits[k - 1]:
            current[inside] += extra_rise / 0.2e-9
        elif bits[k] < bits[k - 1]:
            current[inside] += extra_fall / 0.2e-9
    bit = np.where(level > 0, 1.8, 0.0)
    return times, bit, clock, current, period


@pytest.mark.parametrize("extra, share", [(1e-15, -0.005), (2e-15, -0.010), (-1e-15, 0.005)])
def test_intersymbol_finds_edge_charge(extra, share):
    times, bit, clock, current, period = dac_waveforms(extra, extra)
    found, full = measure.intersymbol(times, bit, clock, current, period, 0.9, 0)
    assert found == pytest.approx(share, abs=2e-4)
    assert full == pytest.approx(20e-6, rel=0.01)


def test_intersymbol_ignores_charge_that_follows_the_edge_direction():
    times, bit, clock, current, period = dac_waveforms(1e-15, -1e-15)
    found, _ = measure.intersymbol(times, bit, clock, current, period, 0.9, 0)
    assert abs(found) < 2e-4


def test_intersymbol_sign_follows_the_current():
    times, bit, clock, current, period = dac_waveforms(1e-15, 1e-15)
    found, full = measure.intersymbol(times, bit, clock, -current, period, 0.9, 0)
    assert found == pytest.approx(-0.005, abs=2e-4)
    assert full == pytest.approx(-20e-6, rel=0.01)


def test_intersymbol_rejects_short_or_constant_records():
    times, bit, clock, current, period = dac_waveforms(0, 0, count=40)
    with pytest.raises(measure.MeasureError):
        measure.intersymbol(times, bit, clock, current, period, 0.9, 0)
    times, bit, clock, current, period = dac_waveforms(0, 0)
    with pytest.raises(measure.MeasureError):
        measure.intersymbol(times, np.zeros(times.size), clock, current, period, 0.9, 0)
    with pytest.raises(measure.MeasureError):
        measure.intersymbol(times[:-1], bit, clock, current, period, 0.9, 0)
