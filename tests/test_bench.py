import numpy as np
import pytest

from ridbp import bench, coeffs, decks, measure

VDD = 1.8
STEP = 0.05e-9


def ideal_bits(amplitude, count):
    # error feedback with NTF = 1 + z^-2 and unity STF
    n = np.arange(count)
    drive = amplitude * np.sin(2 * np.pi * coeffs.TONE / coeffs.FS * n + 0.4)
    errors = np.zeros(count + 2)
    bits = np.zeros(count)
    for index in range(count):
        state = drive[index] + errors[index]
        bits[index] = 1.0 if state >= 0 else -1.0
        errors[index + 2] = bits[index] - state
    return bits


def waveforms(bits, delay=0.3e-9, supply_ma=1.0, offsets=(0.010, -0.020)):
    period = decks.PERIOD
    start = decks.CLOCK_START
    times = np.arange(0, start + (bits.size + 1) * period, STEP)
    phase = (times - start) % period
    clock = np.where((times >= start) & (phase < period / 2), VDD, 0.0)

    # the bit decided at rising edge k appears after falling edge k
    level = np.zeros(times.size)
    for index, value in enumerate(bits):
        change = start + index * period + period / 2 + delay
        level[times >= change] = VDD if value > 0 else 0.0
    ripple = 0.05 * np.sin(2 * np.pi * 50e6 * times)
    one = (VDD / 2 + offsets[0] + ripple, VDD / 2 + offsets[0] - ripple)
    two = (VDD / 2 + offsets[1] + ripple, VDD / 2 + offsets[1] - ripple)
    supply = np.full(times.size, -supply_ma * 1e-3)
    return times, level, clock, one, two, supply


def figures(*args, **kwargs):
    return dict(bench.modulator_figures(*waveforms(*args, **kwargs), VDD))


def test_ideal_loop_meets_its_stf():
    expected = abs(coeffs.signal_transfer(coeffs.TONE)) * decks.TEST_AMPLITUDE / coeffs.FULL_SCALE
    found = figures(ideal_bits(expected, bench.CYCLES))
    assert found["tone_error_db"] < 0.3
    assert found["max_run"] <= 8
    assert found["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert found["loop_delay_t"] == pytest.approx(0.56, abs=0.02)


def test_half_amplitude_reads_six_decibels():
    expected = abs(coeffs.signal_transfer(coeffs.TONE)) * decks.TEST_AMPLITUDE / coeffs.FULL_SCALE
    found = figures(ideal_bits(expected / 2, bench.CYCLES))
    assert found["tone_signed_db"] == pytest.approx(-6.0, abs=0.5)
    assert found["tone_error_db"] == pytest.approx(6.0, abs=0.5)


def test_common_mode_errors_in_order():
    pairs = bench.modulator_figures(*waveforms(ideal_bits(0.45, bench.CYCLES)), VDD)
    errors = [value for name, value in pairs if name == "cm_error_mv"]
    assert errors == pytest.approx([10.0, 20.0], abs=0.5)
    pairs = bench.modulator_figures(*waveforms(ideal_bits(0.45, bench.CYCLES), offsets=(-0.020, 0.010)), VDD)
    errors = [value for name, value in pairs if name == "cm_error_mv"]
    assert errors == pytest.approx([20.0, 10.0], abs=0.5)


def test_stuck_bit_fails():
    bits = np.ones(bench.CYCLES)
    with pytest.raises(decks.BenchError, match="never toggles"):
        figures(bits)


def test_short_record_fails():
    with pytest.raises(decks.BenchError, match="clock edges"):
        figures(ideal_bits(0.45, 300))


def test_retiming_on_the_rising_edge_shows_in_the_delay():
    bits = ideal_bits(0.45, bench.CYCLES)
    found = figures(bits, delay=-decks.PERIOD / 2 + 0.3e-9)
    assert found["loop_delay_t"] == pytest.approx(0.06, abs=0.02)


def test_mid_level_bit_fails():
    times, level, clock, one, two, supply = waveforms(ideal_bits(0.45, bench.CYCLES))
    level = level.copy()
    level[times > times[-1] - 100e-9] = VDD / 2
    with pytest.raises(measure.MeasureError, match="no valid level"):
        bench.modulator_figures(times, level, clock, one, two, supply, VDD)
