import math
import pathlib

import numpy as np
import pytest

from ridbp import coeffs, dac_error
from ridbp.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
RATE = coeffs.FS
CENTRE = coeffs.FS / 4
BAND = 1e6
VDD = 1.8
PERIOD = coeffs.T
STEP = 100e-12
COUNT = dac_error.RECORD + dac_error.MEMORY - 1
LONG = 65536 + dac_error.MEMORY - 1


def loop_bits(count=COUNT, skip=300):
    return dac_error.pattern(count + skip)[skip:]


def changes(bits):
    return np.concatenate([[0.0], (bits[1:] != bits[:-1]).astype(float)])


def droop(bits, constant=8.0):
    """Supply sag before each period: a step at each transition that recovers with `constant` periods."""
    decay = math.exp(-1 / constant)
    sag = np.zeros(bits.size)
    for index, changed in enumerate(changes(bits)[:-1]):
        sag[index + 1] = decay * sag[index] + changed
    return sag


def droop_error(bits, size):
    # the sagging supply scales the charge of the next transition
    return -size * droop(bits) * bits * changes(bits)


def linear_part(bits, full=1.0):
    previous = np.concatenate([[bits[0]], bits[:-1]])
    return full * (0.85 * bits + 0.15 * previous + 0.02) + 0.004 * full * changes(bits)


def unexplained(values, bits):
    """What of values no constant, b[k] .. b[k-7] or t[k] .. t[k-6] explains, from the seventh period on."""
    changed = changes(bits)
    rows = []
    for k in range(7, bits.size):
        rows.append([1.0] + [bits[k - lag] for lag in range(8)] + [changed[k - lag] for lag in range(7)])
    orthonormal, _ = np.linalg.qr(np.array(rows))
    tail = values[7:]
    return tail - orthonormal @ (orthonormal.T @ tail)


def periodogram_power(values):
    """In-band power from a plain periodogram over the bins that lie wholly in the band."""
    count = values.size
    resolution = RATE / count
    density = np.abs(np.fft.rfft(values)) ** 2 / count ** 2
    frequencies = np.arange(density.size) * resolution
    inside = np.abs(frequencies - CENTRE) <= BAND / 2 - resolution / 2
    return 2 * np.mean(density[inside]) * count * BAND / RATE


def test_white_residue_reads_its_share_of_the_spectrum():
    values = 0.01 * np.random.default_rng(3).standard_normal(1 << 20)
    power = dac_error.band_power(values, RATE, CENTRE, BAND)
    assert 10 * math.log10(power) == pytest.approx(10 * math.log10(1e-4 * 2 * BAND / RATE), abs=0.2)


def test_sine_reads_its_power_in_band_and_not_outside():
    n = np.arange(8192)
    inside = 0.003 * np.sin(2 * np.pi * (CENTRE + 0.2e6) / RATE * n + 0.7)
    outside = 0.003 * np.sin(2 * np.pi * (CENTRE + 0.9e6) / RATE * n + 0.7)
    assert dac_error.band_power(inside, RATE, CENTRE, BAND) == pytest.approx(0.003 ** 2 / 2, rel=0.01)
    assert dac_error.band_power(outside, RATE, CENTRE, BAND) < 1e-6 * 0.003 ** 2


def test_band_is_exactly_one_megahertz():
    # an impulse where the window is 1 has a flat density, so the band's power is its width in bins
    count = 2048
    values = np.zeros(count)
    values[count // 2] = 1.0
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    expected = 2 * (BAND / (RATE / count)) / (count * np.sum(window ** 2))
    assert dac_error.band_power(values, RATE, CENTRE, BAND) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("size", [0.002, 0.004])
def test_droop_error_reads_its_in_band_power(size):
    # a long record, so that the known power, from another estimate of the spectrum, scatters little
    bits = loop_bits(LONG)
    error = droop_error(bits, size)
    found = dac_error.charge_error(linear_part(bits, 2.0) + 2.0 * error, bits)
    left = unexplained(error, bits)
    assert found.power_db == pytest.approx(10 * math.log10(periodogram_power(left)), abs=1.0)
    assert found.full == pytest.approx(2.0, rel=1e-3)
    assert found.rms == pytest.approx(np.std(left), rel=0.01)


def test_doubled_error_reads_six_decibels_higher():
    bits = loop_bits(LONG)
    single = dac_error.charge_error(linear_part(bits) + droop_error(bits, 0.003), bits)
    double = dac_error.charge_error(linear_part(bits) + droop_error(bits, 0.006), bits)
    assert double.power_db - single.power_db == pytest.approx(6.02, abs=0.1)


def test_negated_record_reads_the_same():
    bits = loop_bits()
    charges = linear_part(bits) + droop_error(bits, 0.003)
    found = dac_error.charge_error(charges, bits)
    negated = dac_error.charge_error(-charges, bits)
    assert negated.power_db == pytest.approx(found.power_db, abs=1e-6)
    assert negated.full == pytest.approx(-found.full)


def test_record_without_error_reads_very_low():
    bits = loop_bits()
    assert dac_error.charge_error(1e-13 * linear_part(bits), bits).power_db < -150


@pytest.mark.parametrize("kind, lag, removed", [("bit", 7, True), ("transition", 6, True),
                                                 ("bit", 8, False), ("transition", 7, False)])
def test_history_stops_at_eight_periods_and_seven_transitions(kind, lag, removed):
    earlier = loop_bits(COUNT + 8)
    source = earlier if kind == "bit" else changes(earlier)
    bits = earlier[8:]
    charges = linear_part(bits) + 0.01 * source[8 - lag:8 - lag + COUNT]
    assert (dac_error.charge_error(charges, bits).power_db < -150) == removed


@pytest.mark.parametrize("shift", [1, -1])
def test_charge_a_period_away_from_its_bit_is_misaligned(shift):
    bits = loop_bits(COUNT + 1)
    charges = linear_part(bits)
    if shift > 0:
        charges, bits = charges[1:], bits[:-1]
    else:
        charges, bits = charges[:-1], bits[1:]
    with pytest.raises(MeasureError, match="misaligned"):
        dac_error.charge_error(charges, bits)


@pytest.mark.parametrize("charges, bits", [
    (np.ones(1500), loop_bits(1500)),
    (np.ones(COUNT), loop_bits(COUNT - 1)),
    (np.ones(COUNT), np.ones(COUNT)),
    (np.ones(COUNT), np.zeros(COUNT)),
    (np.full(COUNT, np.nan), loop_bits()),
    (np.ones((COUNT, 2)), loop_bits()),
])
def test_bad_charge_records_fail(charges, bits):
    with pytest.raises(MeasureError):
        dac_error.charge_error(charges, bits)


def record(path, bits, sizes=(0.003, 0.0), currents=(22.3e-6, 17.3e-6), periods=None, clock_edge="rising"):
    """A wrdata file as the bench writes it, from a DAC that settles in 150 ps and sags with each transition.

    Each output pair's error charge, size times its droop error times the charge of one bit value,
    comes as a pulse in the middle of its period.
    """
    periods = bits.size if periods is None else periods
    # times in steps, so that every period sees the same samples
    start, half = round(dac_error.CLOCK_START / STEP), round(PERIOD / 2 / STEP)
    steps = np.arange(start + (periods + 1) * 2 * half)
    times = steps * STEP
    since = steps - start
    clock = np.where((since >= 0) & (since % (2 * half) < half), 0.0, VDD)
    if clock_edge == "falling":
        clock = VDD - clock

    # bit k leaves the flop 300 ps after flop clock edge k
    edge = since - half - 3
    index = edge // (2 * half)
    elapsed = np.where(index >= 0, edge % (2 * half), 0) * STEP
    held = np.clip(index, 0, bits.size - 1)
    before = np.clip(index - 1, 0, bits.size - 1)
    level = bits[held] + (bits[before] - bits[held]) * np.exp(-elapsed / 150e-12)
    logic = np.where(np.where(elapsed < 50e-12, bits[before], bits[held]) > 0, VDD, 0.0)

    pulse = (elapsed >= 2e-9) & (elapsed < 3e-9)
    pairs = []
    for size, current in zip(sizes, currents):
        error = droop_error(bits, size) * current * PERIOD / 1e-9
        pairs.append(2 * (current * level + np.where(pulse, error[held], 0.0)))
    supply = 1.19 + 0.047 * math.sqrt(2) * np.sin(2 * np.pi * times / (64 * PERIOD))
    columns = [clock, logic, *pairs, supply]
    np.savetxt(path, np.column_stack([value for column in columns for value in (times, column)]), fmt="%.9g")
    return path


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    path = record(tmp_path_factory.mktemp("dac_error") / "dac_error.dat", dac_error.pattern())
    lines = dac_error.read_record(path, VDD)
    pairs = [line.split(" = ") for line in lines]
    found = {}
    for name, value in pairs:
        found.setdefault(name, []).append(float(value))
    return found


def test_record_gives_the_error_of_each_pair(figures):
    # the waveform's own settling is the same in every period, so only the droop is left
    bits = dac_error.pattern()[dac_error.SETTLE - 7:]
    known = dac_error.charge_error(linear_part(bits) + droop_error(bits, 0.003), bits).power_db
    assert figures["record_periods"] == [dac_error.RECORD]
    assert figures["error_db"][0] == pytest.approx(known, abs=0.1)
    assert figures["error_db"][1] < -120


def test_record_gives_currents_and_supply(figures):
    assert figures["dac_ua"] == pytest.approx([22.3, 17.3], rel=1e-3)
    assert figures["residue_rms_pct"][1] < 1e-4
    assert figures["vh_mean"] == pytest.approx([1.19], abs=1e-3)
    assert figures["vh_rms_mv"] == pytest.approx([47.0], rel=0.01)


def test_record_with_another_pattern_fails(tmp_path):
    bits = dac_error.pattern()
    bits[1000] = -bits[1000]
    with pytest.raises(MeasureError, match="period 1000"):
        dac_error.read_record(record(tmp_path / "other.dat", bits), VDD)


def test_record_timed_from_the_other_clock_edge_fails(tmp_path):
    path = record(tmp_path / "inverted.dat", dac_error.pattern(), clock_edge="falling")
    with pytest.raises(MeasureError, match="differs from the applied pattern"):
        dac_error.read_record(path, VDD)


def test_short_record_fails(tmp_path, capsys):
    path = record(tmp_path / "short.dat", dac_error.pattern(), periods=dac_error.SETTLE + 2000)
    assert dac_error.main(["--record", str(path), "--vdd", str(VDD)]) == 1
    assert "error_db" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["garbled_dac_error.dat", "empty.dat", "missing.dat"])
def test_bad_record_files_fail(name, capsys):
    assert dac_error.main(["--record", str(CASES / name), "--vdd", str(VDD)]) == 1
    assert "error_db" not in capsys.readouterr().out


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac_error.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err
