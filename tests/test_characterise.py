import math

import numpy as np
import pytest

from ridbp import characterise
from ridbp.measure import MeasureError

FREQUENCIES = np.linspace(47e6, 53e6, 121)


def responses(forward, back, drive, loss1, loss2):
    """Node phasors of jw V1 = a - R V2 - d1 V1, jw V2 = F V1 - d2 V2 for a unit input."""
    jw = 2j * np.pi * FREQUENCIES
    one = drive * (jw + loss2) / ((jw + loss1) * (jw + loss2) + forward * back)
    two = forward * one / (jw + loss2)
    return one, two


@pytest.mark.parametrize("forward, back", [(3.3e8, 3.0e8), (3.0e8, 3.3e8)])
def test_resonator_fit_tells_the_two_rates_apart(forward, back):
    one, two = responses(forward, back, 8.2e7, 1e6, 1.5e6)
    found = characterise.fit_resonator(FREQUENCIES, 1.0, one, two)
    assert found["forward_rate"] == pytest.approx(forward, rel=5e-3)
    assert found["return_rate"] == pytest.approx(back, rel=5e-3)
    assert found["input_rate"] == pytest.approx(8.2e7, rel=5e-3)


@pytest.mark.parametrize("quality", [120.0, -300.0])
def test_rates_give_back_the_measured_resonance(quality):
    fitted = {"forward_rate": 3.3e8, "return_rate": 3.0e8, "input_rate": 8e7}
    rates = characterise.resonator_rates(fitted, 50.2e6, quality)
    frequency, found = characterise.resonance(rates)
    assert frequency == pytest.approx(50.2e6, rel=1e-9)
    assert found == pytest.approx(quality, rel=1e-9)
    assert rates["forward_rate"] / rates["return_rate"] == pytest.approx(1.1, rel=1e-9)
    assert math.copysign(1, rates["loss1"]) == math.copysign(1, quality)


def test_rates_refuse_a_resonance_without_frequency():
    fitted = {"forward_rate": 3e8, "return_rate": 3e8, "input_rate": 8e7}
    with pytest.raises(MeasureError):
        characterise.resonator_rates(fitted, 0.0, 100.0)
    with pytest.raises(MeasureError):
        characterise.resonator_rates(fitted, 50e6, math.inf)


@pytest.mark.parametrize("first, second", [(2.3, 2.1), (2.1, 2.3)])
def test_summer_weights_and_lag(first, second):
    one, two = responses(3.2e8, 3.1e8, 8e7, 1e6, 1e6)
    jw = 2j * np.pi * FREQUENCIES
    output = (first * one + second * two) / (1 + jw * 0.4e-9)
    found = characterise.fit_summer(FREQUENCIES, one, two, output)
    assert found == pytest.approx((first, second, 0.4e-9), rel=1e-6)


def test_dac_rates_balance_the_resonator_at_dc():
    rates = {"forward_rate": 3.2e8, "return_rate": 3.1e8, "loss1": 2e6, "loss2": 1e6}
    dac1, dac2 = 1.5e7, -1.2e7

    # 0 = -R V2 - d1 V1 + dac1 u and 0 = F V1 - d2 V2 + dac2 u, at u = -1 and +1
    matrix = np.array([[-rates["loss1"], -rates["return_rate"]], [rates["forward_rate"], -rates["loss2"]]])
    low = np.linalg.solve(matrix, [dac1, dac2])
    high = np.linalg.solve(matrix, [-dac1, -dac2])
    found = characterise.dac_rates(rates, (*low, 0.1), (*high, 0.3))
    assert found[0] == pytest.approx(dac1, rel=1e-9)
    assert found[1] == pytest.approx(dac2, rel=1e-9)
    assert found[2] == pytest.approx(0.2)


def describing(third, fifth, amplitudes, scale=1.0):
    """Fundamental gain of v (1 + c3 v^2 + c5 v^4), by projection of a sampled period."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    gains = []
    for amplitude in amplitudes:
        v = amplitude * np.sin(phase)
        out = scale * v * (1 + third * v ** 2 + fifth * v ** 4)
        gains.append(2 * np.mean(out * np.sin(phase)) / amplitude)
    return np.array(gains)


@pytest.mark.parametrize("third, fifth", [(-0.2, -1.0), (0.4, -2.0)])
def test_curve_from_describing_function(third, fifth):
    gains = describing(third, fifth, characterise.AMPLITUDES, scale=3.7e-4)
    found = characterise.fit_curve(characterise.AMPLITUDES, gains)
    assert found == pytest.approx((third, fifth, 3.7e-4), rel=1e-6)


@pytest.mark.parametrize("limit", [0.08, 0.17, 0.4])
def test_limit_from_describing_function(limit):
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    gains = [2 * np.mean(7e-6 * limit * np.tanh(a * np.sin(phase) / limit) * np.sin(phase)) / a
             for a in characterise.AMPLITUDES]
    assert characterise.fit_limit(characterise.AMPLITUDES, gains) == pytest.approx((7e-6, limit), rel=1e-3)


def test_limit_of_a_linear_curve_is_the_largest_searched():
    assert characterise.fit_limit([0.05, 0.1, 0.2], [1.0, 1.0, 1.0])[1] == pytest.approx(10.0, rel=1e-3)


def test_curve_refuses_bad_gains():
    with pytest.raises(MeasureError):
        characterise.fit_curve([0.1, 0.2], [1.0, 0.99])
    with pytest.raises(MeasureError):
        characterise.fit_curve([0.1, 0.2, 0.3], [1.0, -0.99, 0.98])
    with pytest.raises(MeasureError):
        characterise.fit_curve([0.1, 0.2, 0.3], [1.0, float("nan"), 0.98])


def test_fundamental_of_a_known_sine():
    times = np.linspace(0, 100e-9, 5001)
    values = 0.3 + 0.2 * np.cos(2 * np.pi * 50e6 * times - 0.5)
    found = characterise.fundamental(times, values, 50e6)
    assert abs(found) == pytest.approx(0.2, rel=1e-4)
    assert np.angle(found) == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("start, final", [(-1e-5, 1e-5), (1e-5, -1e-5)])
def test_settling_of_an_exponential(start, final):
    switch, delay, tau = 1e-9, 0.1e-9, 40e-12
    times = np.linspace(0, 5e-9, 50001)
    moving = np.clip(times - switch - delay, 0, None)
    current = final + (start - final) * np.exp(-moving / tau)
    assert characterise.settling(times, current, switch, final, start) == pytest.approx((delay, tau), rel=1e-2)


def test_settling_fails_when_the_current_never_moves():
    times = np.linspace(0, 5e-9, 501)
    with pytest.raises(MeasureError):
        characterise.settling(times, np.zeros(501), 1e-9, 1e-5, -1e-5)


@pytest.mark.parametrize("offset, hysteresis", [(0.1e-3, 0.05e-3), (-0.1e-3, 0.0)])
def test_thresholds_of_a_ramp(offset, hysteresis):
    ramp = np.linspace(-0.5e-3, 0.5e-3, 51)
    levels = np.concatenate([ramp, ramp[::-1]])
    decisions, previous = [], -1
    for level in levels:
        previous = 1 if level > offset - hysteresis * previous else -1
        decisions.append(previous)
    found = characterise.thresholds(levels, np.array(decisions))
    assert found[0] == pytest.approx(offset, abs=0.02e-3)
    assert found[1] == pytest.approx(hysteresis, abs=0.02e-3)


def test_thresholds_fail_without_a_crossing():
    levels = np.concatenate([np.linspace(-1, 1, 11), np.linspace(1, -1, 11)])
    with pytest.raises(MeasureError):
        characterise.thresholds(levels, np.ones(22))


def test_echo_must_hold_every_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("one = 1.5\ntwo = -2e-3\none = 2.5\n")
    assert characterise.read_echo(log, ("one", "two")) == {"one": [1.5, 2.5], "two": [-2e-3]}
    with pytest.raises(MeasureError):
        characterise.read_echo(log, ("three",))


def test_held_points_in_order(tmp_path):
    log = tmp_path / "filter.log"
    log.write_text("one = 0.01\ntwo = -0.02\noutput = 0.03\ncommon = 1.10\n"
                   "one = -0.04\ntwo = 0.05\noutput = -0.06\ncommon = 1.12\n")
    low, high, common = characterise.held_points(log)
    assert low == (0.01, -0.02, 0.03)
    assert high == (-0.04, 0.05, -0.06)
    assert common == pytest.approx(1.11, abs=1e-12)


@pytest.mark.parametrize("text", [
    "one = 0.01\ntwo = -0.02\noutput = 0.03\n" * 2,
    "one = 0.01\ntwo = -0.02\noutput = 0.03\ncommon = 1.10\n" + "one = 0.01\ntwo = -0.02\noutput = 0.03\n",
    "one = 0.01\ntwo = -0.02\noutput = 0.03\ncommon = 1.1O\n" * 2,
], ids=["no_common_mode", "one_common_mode", "garbled_common_mode"])
def test_held_points_need_both_common_modes(tmp_path, text):
    log = tmp_path / "filter.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        characterise.held_points(log)


@pytest.mark.parametrize("third, fifth", [(-0.2, -0.6), (0.05, 0.3)])
def test_phase_terms_from_describing_function(third, fifth):
    phases = -0.003 + third * np.array(characterise.AMPLITUDES) ** 2 / 4 \
        + fifth * np.array(characterise.AMPLITUDES) ** 4 / 8
    assert characterise.fit_phase(characterise.AMPLITUDES, phases) == pytest.approx((third, fifth), rel=1e-6)


def test_phase_terms_refuse_a_short_sweep():
    with pytest.raises(MeasureError):
        characterise.fit_phase([0.1, 0.2], [0.0, 0.001])
