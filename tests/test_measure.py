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


def rational_loop(frequencies, numerator, denominator):
    # coefficients in s, highest power first, as numpy.polyval takes them
    s = 2j * np.pi * frequencies
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def unstable_closed_poles(numerator, denominator):
    roots = np.roots(np.polyadd(denominator, numerator))
    return int(np.sum(roots.real > 0))


def pole(frequency):
    # 1 + s / w, or s / w - 1 for a right-half-plane pole given as a negative frequency
    w = 2 * np.pi * abs(frequency)
    return [1 / w, 1.0] if frequency > 0 else [1 / w, -1.0]


LOOPS = {
    # stable opened loop, two poles
    "stable": ([1e4], np.polymul(pole(1e3), pole(7e6)), 0, 0),
    # one right-half-plane pole closed by a loop gain of 1320, as a positive path inside a CMFB
    "one": ([1320.0], np.polymul(pole(-1e5), pole(2e9)), 1, 1),
    # two right-half-plane poles and a zero that closes them
    "two": (np.multiply(100.0, pole(1e6)), np.polymul(np.polymul(pole(-1e5), pole(-1e5)), pole(1e9)), 2, 2),
}


@pytest.mark.parametrize("name", sorted(LOOPS))
def test_encirclements_of_known_loops(name):
    numerator, denominator, opened, expected = LOOPS[name]
    frequencies = np.logspace(0, 12, 1201)
    count = measure.encirclements(frequencies, rational_loop(frequencies, numerator, denominator))
    assert count == expected
    # the argument principle: encirclements = opened-loop poles minus closed-loop poles on the right
    assert count == opened - unstable_closed_poles(numerator, denominator)


def test_encirclements_catch_a_sign_flip():
    frequencies = np.logspace(0, 12, 1201)
    numerator, denominator = [1e4], np.polymul(pole(1e3), pole(7e6))
    flipped = measure.encirclements(frequencies, -rational_loop(frequencies, numerator, denominator))
    assert flipped == -1
    assert unstable_closed_poles(-np.array(numerator), denominator) == 1


def test_encirclements_of_an_unstable_loop_are_clockwise():
    frequencies = np.logspace(0, 12, 1201)
    numerator, denominator = [1e4], np.polymul(np.polymul(pole(1e3), pole(1e6)), pole(2e6))
    assert measure.encirclements(frequencies, rational_loop(frequencies, numerator, denominator)) == -2
    assert unstable_closed_poles(numerator, denominator) == 2


@pytest.mark.parametrize("change, message", [
    (lambda f, t: (f[:10], t[:10]), "at least 20"),
    (lambda f, t: (f[:700], t[:700]), "ends at a magnitude"),
    (lambda f, t: (f[550:], t[550:]), "starts"),
    (lambda f, t: (f[::60], t[::60]), "coarsely"),
    (lambda f, t: (f, np.where(np.arange(t.size) == 300, np.nan, t)), "not finite"),
    (lambda f, t: (f[::-1], t[::-1]), "rise"),
    (lambda f, t: (f, t[:-1]), "differ in length"),
])
def test_encirclements_refuse_garbled_or_short_responses(change, message):
    frequencies = np.logspace(0, 12, 1201)
    numerator, denominator = [1320.0], np.polymul(pole(-1e5), pole(2e9))
    with pytest.raises(MeasureError, match=message):
        measure.encirclements(*change(frequencies, rational_loop(frequencies, numerator, denominator)))


def test_phase_margin_refuses_a_loop_with_a_right_half_plane_pole():
    frequencies = np.logspace(0, 12, 1201)
    ratio = rational_loop(frequencies, [1320.0], np.polymul(pole(-1e5), pole(2e9)))
    with pytest.raises(MeasureError, match="starts at -180"):
        measure.phase_margin(frequencies, ratio)
    frequency, phase = measure.unity_crossing(frequencies, ratio)
    # about -90 degrees at the crossing near 132 MHz, less 3.8 degrees for the pole at 2 GHz
    assert frequency == pytest.approx(132e6, rel=0.02)
    assert phase == pytest.approx(-93.8, abs=0.5)


def settling_record(change, tau, frequency=0.0, initial=0.9, start=100e-9):
    times = np.linspace(0, start + 60 * tau, 20001)
    late = np.clip(times - start, 0, None)
    response = change * (1 - np.exp(-late / tau) * np.cos(2 * np.pi * frequency * late))
    return times, initial + np.where(times >= start, response, 0.0), start


@pytest.mark.parametrize("change", [5e-3, -2e-3])
def test_step_settling_of_an_exponential(change):
    times, values, start = settling_record(change, 10e-9)
    found, overshoot, settling = measure.step_settling(times, values, start)
    assert found == pytest.approx(change, rel=1e-3)
    assert overshoot == pytest.approx(0, abs=1e-6)
    assert settling == pytest.approx(10e-9 * math.log(50), rel=0.01)


@pytest.mark.parametrize("change", [4e-3, -4e-3])
def test_step_settling_of_a_ringing_node(change):
    tau, frequency = 10e-9, 50e6
    times, values, start = settling_record(change, tau, frequency)
    found, overshoot, settling = measure.step_settling(times, values, start)
    assert found == pytest.approx(change, rel=1e-3)
    # the first swing past the final value comes where tan(w t) = -1 / (w tau)
    ratio = 1 / (2 * np.pi * frequency * tau)
    angle = np.pi - math.atan(ratio)
    assert overshoot == pytest.approx(math.exp(-ratio * angle) * math.cos(math.atan(ratio)), rel=0.01)
    assert 3 * tau < settling < 4 * tau


def test_step_settling_refuses_an_unsettled_or_still_node():
    times, values, start = settling_record(5e-3, 10e-9)
    short = times < start + 30e-9
    with pytest.raises(MeasureError, match="not settled"):
        measure.step_settling(times[short], values[short], start)
    with pytest.raises(MeasureError, match="did not move"):
        measure.step_settling(times, np.full(times.size, 0.9), start)
    with pytest.raises(MeasureError, match="outside"):
        measure.step_settling(times, values, 2 * times[-1])
    with pytest.raises(MeasureError, match="too few points"):
        measure.step_settling(times, values, times[1])
