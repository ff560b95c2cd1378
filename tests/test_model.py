import cmath
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ridbp import coeffs, inband, model
from ridbp.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "ridbp_model.sv", ROOT / "model" / "ridbp_bench.sv"]

FS = coeffs.FS
CENTRE = FS / 4
BAND = 1e6
TONE = 50.2e6
AMPLITUDE = 0.1
COUNT = 65536
UNIT = coeffs.COMPARATOR_UNIT


@pytest.fixture(scope="module", autouse=True)
def binary():
    newest = max(source.stat().st_mtime for source in SOURCES)
    if not model.BINARY.is_file() or model.BINARY.stat().st_mtime < newest:
        result = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"make model failed\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return model.BINARY


def drive(tone, amplitude, count, phase=0.0):
    """Input seen by the loop of NTF 1 + z^-2, in bits: the tone after the STF."""
    stf = coeffs.signal_transfer(tone)
    angle = 2 * np.pi * tone / FS * np.arange(count) + phase + cmath.phase(stf)
    return amplitude / coeffs.FULL_SCALE * abs(stf) * np.sin(angle)


def step_state(t, weights, settle):
    """Resonator nodes, in units, at t periods after the DAC target steps by one unit."""
    if t <= 0:
        return np.zeros(2)
    generator = np.array([[0.0, -coeffs.W0], [coeffs.W0, 0.0]])
    rotation = coeffs.rotation(coeffs.W0 * t)
    state = np.linalg.solve(generator, rotation - np.eye(2)) @ weights
    if settle > 0:
        # the settling part, from the integral of exp(A (t - s)) exp(-s / settle)
        shifted = generator + np.eye(2) / settle
        state -= np.linalg.solve(shifted, rotation - math.exp(-t / settle) * np.eye(2)) @ weights
    return state


def step_level(t, settle):
    if t <= 0:
        return 0.0
    return 1.0 if settle == 0 else 1.0 - math.exp(-t / settle)


def bit_weights(delay, settle, count=40):
    """(1 + z^-2) applied to the sampled response of the comparator input to one bit.

    With the mapped loop this is a single 1 at n = 2, the error-feedback form of NTF = 1 + z^-2.
    """
    mapping = coeffs.map_loop(0.58)
    weights = np.array([mapping.k1, mapping.k2])
    response = np.zeros(count)
    for n in range(count):
        pulse = step_state(n - delay, weights, settle) - step_state(n - delay - 1, weights, settle)
        level = step_level(n - delay, settle) - step_level(n - delay - 1, settle)
        response[n] = pulse.sum() + mapping.direct * level
    response[2:] += response[:-2]
    return response


def recursion_error(bits, y, weights, inputs, start):
    """Largest error of y[n] + y[n - 2] = inputs[n] + sum of weights[m] b[n - m], in units, from `start`."""
    level = y / UNIT
    left = level[2:] + level[:-2]
    right = inputs[2:] + np.convolve(bits, weights)[2:bits.size]
    return float(np.max(np.abs(left - right)[start - 2:]))


@pytest.fixture(scope="module")
def ideal_record(tmp_path_factory):
    return model.run(model.ideal_parameters(), tmp_path_factory.mktemp("ideal"), TONE, AMPLITUDE, COUNT)


@pytest.fixture(scope="module")
def ideal_spread():
    """SQNR and notch of the ideal loop at the same tone, length and amplitude, at eight phases.

    The loop behaves as two interleaved first-order loops, so its in-band noise is tonal and the
    figures of one record move with the phase and the starting state (about 52 to 62 dB at -6 dBFS).
    The model is held against the spread of the ideal loop, widened by 1 dB and 0.05% of fs/4.
    """
    stf = coeffs.signal_transfer(TONE)
    figures = []
    for phase in np.arange(8) * np.pi / 4:
        bits = inband.ideal_loop(AMPLITUDE / coeffs.FULL_SCALE * abs(stf), TONE, COUNT, FS,
                                 phase=cmath.phase(stf) + phase)
        found = inband.band_spectrum(bits, TONE, FS, CENTRE, BAND)
        figures.append((found.sndr_db, found.notch_hz))
    sndr, notch = np.array(figures).T
    return (sndr.min() - 1.0, sndr.max() + 1.0), (notch.min() - 0.0005 * CENTRE, notch.max() + 0.0005 * CENTRE)


def agrees_with_ideal(bits, spread):
    (low, high), (first, last) = spread
    found = inband.band_spectrum(bits, TONE, FS, CENTRE, BAND)
    return bool(low <= found.sndr_db <= high and first <= found.notch_hz <= last)


def test_ideal_parameters_follow_the_mapping():
    values = model.ideal_parameters()
    mapping = coeffs.map_loop(0.58)
    assert list(values) == list(model.PARAMETERS)
    assert values["forward_rate"] == pytest.approx(math.pi / 2 * FS)
    assert values["dac1"] == pytest.approx(mapping.k1 * coeffs.UNIT_VOLTS * FS)
    assert values["dac2"] == pytest.approx(mapping.k2 * coeffs.UNIT_VOLTS * FS)
    assert values["direct"] == pytest.approx(mapping.direct * UNIT)
    assert values["bit_delay"] == pytest.approx(0.58 / FS)


def test_ideal_loop_is_reproduced(ideal_record):
    bits, v1, v2, y = ideal_record
    assert bit_weights(0.58, 0.0)[:6] == pytest.approx([0, 0, 1, 0, 0, 0], abs=1e-9)
    error = recursion_error(bits, y, bit_weights(0.58, 0.0), drive(TONE, AMPLITUDE, COUNT), 3)
    assert error < 1e-6


def test_ideal_loop_figures(ideal_record, ideal_spread):
    bits = ideal_record[0]
    found = inband.band_spectrum(bits, TONE, FS, CENTRE, BAND)
    assert found.tone == pytest.approx(AMPLITUDE / coeffs.FULL_SCALE * abs(coeffs.signal_transfer(TONE)), rel=0.01)
    assert agrees_with_ideal(bits, ideal_spread)


@pytest.mark.parametrize("name, factor", [("dac2", -1.0), ("forward_rate", 2.0)])
def test_loop_fault_is_caught(tmp_path, ideal_spread, name, factor):
    values = model.ideal_parameters()
    values[name] *= factor
    bits, v1, v2, y = model.run(values, tmp_path, TONE, AMPLITUDE, COUNT)
    assert recursion_error(bits, y, bit_weights(0.58, 0.0), drive(TONE, AMPLITUDE, COUNT), 3) > 0.1
    assert not agrees_with_ideal(bits, ideal_spread)


@pytest.mark.parametrize("bit_delay, dac_delay, settle", [
    (0.30, 0.28, 0.0),
    (0.55, 0.07, 0.1),
    (0.60, 0.50, 0.0),
])
def test_dac_timing_is_exact(tmp_path, bit_delay, dac_delay, settle):
    # none of these delays lies on the sub-step grid, so a switch rounded to the grid fails here
    values = model.ideal_parameters()
    values.update(bit_delay=bit_delay / FS, dac_delay=dac_delay / FS, dac_tau=settle / FS)
    bits, v1, v2, y = model.run(values, tmp_path, TONE, 0.0, 300)
    weights = bit_weights(bit_delay + dac_delay, settle)
    assert recursion_error(bits, y, weights, np.zeros(bits.size), 8) < 1e-6 * max(1.0, np.max(np.abs(y / UNIT)))


def open_loop(values, tone, amplitude, phase, count):
    """V1 and V2 at each edge from the linear state equations with the DAC off, solved in closed form."""
    matrix = np.array([[-values["loss1"], -values["return_rate"]],
                       [values["forward_rate"], -values["loss2"]]])
    into = np.array([values["input_rate"], 0.0])
    omega = 2 * np.pi * tone
    forced = np.linalg.solve(1j * omega * np.eye(2) - matrix, into)
    times = np.arange(count) / values["fs"]

    # the sine is the imaginary part of exp(j (omega t + phase))
    steady = amplitude * np.imag(np.outer(np.exp(1j * (omega * times + phase)), forced))
    poles, vectors = np.linalg.eig(matrix)
    start = np.linalg.solve(vectors, -steady[0])
    free = np.real((np.exp(np.outer(times, poles)) * start) @ vectors.T)
    return steady + free


@pytest.fixture
def opened():
    values = model.ideal_parameters()
    resonance = values["forward_rate"]
    values.update(dac1=0.0, dac2=0.0, direct=0.0, loss1=2e6, loss2=1e6,
                  forward_rate=1.25 * resonance, return_rate=resonance / 1.25)
    return values


def test_open_loop_follows_the_state_equations(tmp_path, opened):
    bits, v1, v2, y = model.run(opened, tmp_path, CENTRE, 0.05, 400, phase=0.3)
    expected = open_loop(opened, CENTRE, 0.05, 0.3, 400)
    for found, reference in ((v1, expected[:, 0]), (v2, expected[:, 1])):
        assert np.max(np.abs(found - reference)) < 0.005 * np.max(np.abs(reference))
    assert y == pytest.approx(opened["sum1"] * v1 + opened["sum2"] * v2, rel=1e-8, abs=1e-12)


def second_node(slope, step, cycles):
    """V2 at each rising edge of a two-node state from rest, by a plain RK4 of 256 steps a period."""
    state, found = np.zeros(2), []
    for k in range(cycles):
        found.append(state[1])
        for j in range(256):
            t = (k * 256 + j) * step
            a = slope(t, state)
            b = slope(t + step / 2, state + step / 2 * a)
            c = slope(t + step / 2, state + step / 2 * b)
            d = slope(t + step, state + step * c)
            state = state + step / 6 * (a + 2 * b + 2 * c + d)
    return np.array(found)


def integrate_with_qenh(values, amplitude, cycles, sign=1.0):
    """V2 at each rising edge of the opened loop with the pair's tanh, by a plain RK4 at T/256."""
    step = 1 / values["fs"] / 256
    omega = 2 * np.pi * CENTRE
    rate, limit = values["qenh_rate"], values["qenh_limit"]

    def slope(t, state):
        one, two = state
        drive = values["input_rate"] * amplitude * np.sin(omega * t)
        return np.array([
            drive - values["return_rate"] * two - values["loss1"] * one,
            values["forward_rate"] * one - values["loss2"] * two + sign * rate * (limit * np.tanh(two / limit) - two),
        ])

    return second_node(slope, step, cycles)


def test_qenh_compression_follows_its_tanh(tmp_path, opened):
    opened.update(qenh_rate=3e7, qenh_limit=0.05)
    v2 = model.run(opened, tmp_path, CENTRE, 0.05, 40)[2]
    expected = integrate_with_qenh(opened, 0.05, 40)
    flipped = integrate_with_qenh(opened, 0.05, 40, sign=-1.0)
    scale = np.max(np.abs(expected))
    assert np.max(np.abs(v2 - expected)) < 0.005 * scale
    assert np.max(np.abs(flipped - expected)) > 0.05 * scale


def integrate_with_phase(values, amplitude, cycles, sign=1.0):
    """V2 at each rising edge of the opened loop with the phase terms of gf and gr, by a plain RK4."""
    step = 1 / values["fs"] / 256
    omega = 2 * np.pi * CENTRE
    reference = np.pi * values["fs"] / 2

    def turn(v):
        return sign * values["res_p3"] * v * v / reference

    def slope(t, state):
        one, two = state
        free1 = values["input_rate"] * amplitude * np.sin(omega * t) - values["return_rate"] * two \
            - values["loss1"] * one
        free2 = values["forward_rate"] * one - values["loss2"] * two
        turn1, turn2 = values["forward_rate"] * turn(one), values["return_rate"] * turn(two)
        first = (free1 - turn2 * free2) / (1 + turn1 * turn2)
        return np.array([first, free2 + turn1 * first])

    return second_node(slope, step, cycles)


@pytest.mark.parametrize("third", [-0.5, 0.5])
def test_phase_terms_follow_their_equations(tmp_path, opened, third):
    # heavy losses hold V1 near 0.3 V peak
    opened.update(loss1=3e7, loss2=3e7, res_p3=third, curve_limit=1.0)
    v2 = model.run(opened, tmp_path, CENTRE, 0.2, 40)[2]
    expected = integrate_with_phase(opened, 0.2, 40)
    flipped = integrate_with_phase(opened, 0.2, 40, sign=-1.0)
    scale = np.max(np.abs(expected))
    assert np.max(np.abs(v2 - expected)) < 0.005 * scale
    assert np.max(np.abs(flipped - expected)) > 0.02 * scale


@pytest.mark.parametrize("lag", [0.2e-9, 0.5e-9])
def test_summer_output_lags_its_sum(tmp_path, opened, lag):
    # a first-order lag of tau turns the sum at the resonance by atan(omega tau) and scales it by cos of that
    opened.update(sum_tau=lag)
    bits, v1, v2, y = model.run(opened, tmp_path, CENTRE, 0.05, 400, phase=0.3)
    late = slice(300, 400)
    total = (opened["sum1"] * v1 + opened["sum2"] * v2)[late]
    omega = 2 * np.pi * CENTRE
    times = np.arange(400)[late] / opened["fs"]
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones(times.size)])

    def phasor(values):
        weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return weights[0] - 1j * weights[1]

    ratio = phasor(y[late]) / phasor(total)
    assert ratio == pytest.approx(1 / (1 + 1j * omega * lag), abs=0.005)


def test_input_curve_compresses_the_fundamental(tmp_path, opened):
    # the fundamental of v (1 + c3 v^2 + c5 v^4) at amplitude a is a (1 + 3/4 c3 a^2 + 5/8 c5 a^4)
    amplitude = 0.2
    opened.update(in_c3=-2.0, in_c5=-5.0, curve_limit=0.3)
    linear = open_loop(opened, CENTRE, amplitude, 0.0, 400)
    found = model.run(opened, tmp_path, CENTRE, amplitude, 400)[1]
    gain = 1 - 0.75 * 2.0 * amplitude ** 2 - 0.625 * 5.0 * amplitude ** 4
    late = slice(300, 400)
    assert np.max(np.abs(found[late])) / np.max(np.abs(linear[late, 0])) == pytest.approx(gain, rel=0.005)


def test_comparator_offset_hysteresis_and_hold(tmp_path):
    values = model.ideal_parameters()
    # the latch holds below 2 mV, well inside the hysteresis
    values.update(offset=5e-3, hysteresis=20e-3, regeneration_tau=50e-12, resolve_1mv=1e-9,
                  latch_window=1e-9 + 50e-12 * math.log(0.5))
    bits, v1, v2, y = model.run(values, tmp_path, TONE, AMPLITUDE, 4000)

    previous = np.concatenate([[-1.0], bits[:-1]])
    threshold = values["offset"] - values["hysteresis"] * previous
    margin = np.abs(y - threshold)
    with np.errstate(divide="ignore"):
        resolve = values["resolve_1mv"] + values["regeneration_tau"] * np.log(1e-3 / margin)
    hold = resolve > values["latch_window"]
    expected = np.where(hold, previous, np.where(y > threshold, 1.0, -1.0))
    np.testing.assert_array_equal(bits, expected)

    # both rules must have acted for the check to mean anything
    assert np.count_nonzero(hold) > 10
    between = np.abs(y - values["offset"]) < values["hysteresis"]
    assert np.count_nonzero(between & ~hold) > 10


@pytest.fixture
def noisy():
    values = model.ideal_parameters()
    values.update(dac1=0.0, dac2=0.0, direct=0.0, forward_rate=1.0, return_rate=1.0,
                  loss1=2 * FS, input_rate=1e8, noise_density=1e-6)
    return values


def test_input_noise_density(tmp_path, noisy):
    v1 = model.run(noisy, tmp_path, TONE, 0.0, 4000, seed=7)[1][10:]

    # V1 is a first-order lag of noise held over each sub-step
    step = 1 / (noisy["fs"] * noisy["substeps"])
    sigma = noisy["noise_density"] * math.sqrt(noisy["substeps"] * noisy["fs"] / 2)
    decay = math.exp(-noisy["loss1"] * step)
    gain = noisy["input_rate"] * (1 - decay) / noisy["loss1"]
    expected = (gain * sigma) ** 2 / (1 - decay ** 2)
    assert np.var(v1) == pytest.approx(expected, rel=0.1)


def test_noise_is_seeded(tmp_path, noisy):
    first = model.run(noisy, tmp_path / "a", TONE, 0.0, 500, seed=0)[1]
    again = model.run(noisy, tmp_path / "b", TONE, 0.0, 500, seed=0)[1]
    other = model.run(noisy, tmp_path / "c", TONE, 0.0, 500, seed=1)[1]
    np.testing.assert_array_equal(first, again)
    assert np.std(first[10:]) > 0
    assert not np.allclose(first, other)


def parameter_text(**changes):
    """The ideal parameter file, with lines replaced (a value) or dropped (None)."""
    lines = []
    for name, value in model.ideal_parameters().items():
        value = changes.get(name, value)
        if value is not None:
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def binary_failure(folder, text=None, **plusargs):
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "model.params"
    if text is not None:
        params.write_text(text)
    arguments = {"params": params, "out": folder / "model.out", "cycles": 16, "tone": TONE,
                 "amplitude": AMPLITUDE, "phase": 0.0, "seed": 1}
    arguments.update(plusargs)
    command = [str(model.BINARY)] + [f"+{key}={value}" for key, value in arguments.items() if value is not None]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("ridbp_model: ")
    return lines[0]


def test_good_file_runs(tmp_path):
    folder = tmp_path / "good"
    folder.mkdir()
    (folder / "model.params").write_text("# ideal loop\n\n" + parameter_text())
    result = subprocess.run([str(model.BINARY), f"+params={folder / 'model.params'}", f"+out={folder / 'model.out'}",
                             "+cycles=16", f"+tone={TONE}", "+amplitude=0.1", "+phase=0", "+seed=0"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len((folder / "model.out").read_text().splitlines()) == 16


def test_missing_file_fails(tmp_path):
    assert "params" in binary_failure(tmp_path / "none")


@pytest.mark.parametrize("name", ["dac_tau", "fs", "noise_density"])
def test_missing_key_fails(tmp_path, name):
    message = binary_failure(tmp_path, parameter_text(**{name: None}))
    assert name in message and "missing" in message


def test_repeated_key_fails(tmp_path):
    message = binary_failure(tmp_path, parameter_text() + "loss1 = 0\n")
    assert "loss1" in message and "twice" in message


def test_unknown_key_fails(tmp_path):
    assert "sum_tau" in binary_failure(tmp_path, parameter_text() + "sum_tau = 1e-10\n")


def test_line_without_value_fails(tmp_path):
    assert "line" in binary_failure(tmp_path, parameter_text() + "hysteresis\n")


@pytest.mark.parametrize("value", ["1.5x", "nan", "inf", "", "1e999", "0x10", "--1", "1e"])
def test_garbled_value_fails(tmp_path, value):
    message = binary_failure(tmp_path, parameter_text(loss2=value))
    assert "loss2" in message and "finite number" in message


@pytest.mark.parametrize("name, value", [
    ("substeps", 32),
    ("substeps", 64.5),
    ("substeps", 8192),
    ("fs", 0),
    ("forward_rate", -1e8),
    ("bit_delay", 5e-9),
    ("dac_delay", -1e-12),
    ("dac_tau", -1e-12),
    ("latch_window", 0),
    ("curve_limit", 0),
    ("in_c3", 2.0),
    ("res_c5", -1.0),
    ("sum_tau", -1e-12),
])
def test_value_out_of_range_fails(tmp_path, name, value):
    assert name in binary_failure(tmp_path, parameter_text(**{name: value}))


@pytest.mark.parametrize("plusarg, value", [("cycles", None), ("cycles", "0"), ("seed", "-1"), ("tone", "fast")])
def test_bad_stimulus_fails(tmp_path, plusarg, value):
    assert plusarg in binary_failure(tmp_path, parameter_text(), **{plusarg: value})


def test_runner_passes_the_model_failure_on(tmp_path):
    values = model.ideal_parameters()
    del values["dac_tau"]
    with pytest.raises(ModelError, match="ridbp_model: .*dac_tau"):
        model.run(values, tmp_path, TONE, AMPLITUDE, 16)


def test_runner_fails_without_binary(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BINARY", tmp_path / "absent")
    with pytest.raises(ModelError, match="make model"):
        model.run(model.ideal_parameters(), tmp_path, TONE, AMPLITUDE, 16)


@pytest.mark.parametrize("record", ["1 0 0 0\n" * 3, "1 0 0 0\n" * 15 + "1 0 zero 0\n", "1 0 0 0\n" * 15 + "0 0 0 0\n"])
def test_runner_fails_on_a_short_or_garbled_record(tmp_path, monkeypatch, record):
    # a stand-in binary that writes the record to its +out file
    stand_in = tmp_path / "stand_in"
    (tmp_path / "record").write_text(record)
    stand_in.write_text(f"#!/bin/sh\nfor a; do case $a in +out=*) cp {tmp_path / 'record'} ${{a#+out=}};; esac; done\n")
    stand_in.chmod(0o755)
    monkeypatch.setattr(model, "BINARY", stand_in)
    with pytest.raises(ModelError):
        model.run(model.ideal_parameters(), tmp_path, TONE, AMPLITUDE, 16)
