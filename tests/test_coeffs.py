import copy
import subprocess
import sys

import numpy as np
import pytest

from ridbp import coeffs

DESIGN_DELAY = 0.58


def test_partial_fractions():
    terms = dict((round(pole.imag), residue) for pole, residue in coeffs.partial_fractions())
    assert terms[-1] == pytest.approx(0.5j, abs=1e-12)
    assert terms[+1] == pytest.approx(-0.5j, abs=1e-12)


def test_prototype_response():
    assert list(coeffs.prototype_response(8)) == [0, 0, 1, 0, -1, 0, 1, 0]


@pytest.mark.parametrize("delay", [0.0, 0.5, DESIGN_DELAY])
def test_sampled_loop_equals_prototype(delay):
    mapping = coeffs.map_loop(delay)
    np.testing.assert_allclose(mapping.response(16)[1:], coeffs.prototype_response(16)[1:], atol=1e-9)


def test_weights_at_half_period():
    mapping = coeffs.map_loop(0.5)
    assert mapping.k1 == pytest.approx(0.5554, abs=1e-4)
    assert mapping.k2 == pytest.approx(-0.5554, abs=1e-4)
    assert mapping.direct == pytest.approx(-(2 ** 0.5 - 1) / 2, abs=1e-9)


def test_weights_at_design_delay():
    mapping = coeffs.map_loop(DESIGN_DELAY)
    assert mapping.k1 == pytest.approx(0.621, abs=1e-3)
    assert mapping.k2 == pytest.approx(-0.481, abs=1e-3)
    assert mapping.direct == pytest.approx(-0.2015, abs=1e-4)


@pytest.mark.parametrize("delay", [0.5, DESIGN_DELAY])
@pytest.mark.parametrize("field", ["k1", "k2", "direct"])
def test_flipped_sign_fails(delay, field):
    flipped = copy.copy(coeffs.map_loop(delay))
    setattr(flipped, field, -getattr(flipped, field))
    mismatch = np.abs(flipped.response(16)[1:] - coeffs.prototype_response(16)[1:])
    assert mismatch.max() > 0.1


def test_missing_direct_path_fails_at_first_sample():
    mapping = copy.copy(coeffs.map_loop(0.5))
    mapping.direct = 0.0
    assert mapping.response(4)[1] == pytest.approx((2 ** 0.5 - 1) / 2, abs=1e-6)


@pytest.mark.parametrize("delay", ["x", "", "nan", "-0.1", "1.5", None])
def test_bad_delay_fails(delay):
    with pytest.raises(ValueError, match="DELAY"):
        coeffs.map_loop(delay)


def test_signal_transfer_at_test_tone():
    stf = abs(coeffs.signal_transfer(coeffs.TONE))
    assert stf == pytest.approx(0.9899, abs=1e-3)
    # at the centre the poles cancel and the STF tends to sqrt(2) times the input gain
    assert abs(coeffs.signal_transfer(50e6 * (1 + 1e-7))) == pytest.approx(0.7 * 2 ** 0.5, rel=1e-5)
    assert abs(coeffs.signal_transfer(coeffs.TONE, input_units=1.4)) == pytest.approx(2 * stf, rel=1e-9)


def test_circuit_values():
    values = coeffs.circuit_values(coeffs.map_loop(0.5))
    assert values["gf_us"] == pytest.approx(471.2, abs=0.1)
    assert values["gm_in_us"] == pytest.approx(126.0, abs=0.1)
    assert values["dac_v1_ua"] == pytest.approx(20.0, abs=0.05)


def test_command_line():
    run = subprocess.run([sys.executable, "-m", "ridbp.coeffs", "--delay", "0.5"], capture_output=True, text=True)
    assert run.returncode == 0
    assert "-0.2071" in run.stdout
    bad = subprocess.run([sys.executable, "-m", "ridbp.coeffs", "--delay", "0.5x"], capture_output=True, text=True)
    assert bad.returncode != 0
    assert "DELAY" in bad.stderr


def test_noise_transfer_poles_over_delay():
    mapping = coeffs.map_loop(DESIGN_DELAY)
    assert max(abs(coeffs.noise_transfer_poles(mapping, DESIGN_DELAY))) < 1e-3
    for delay in (0.52, 0.70):
        radius = max(abs(coeffs.noise_transfer_poles(mapping, delay)))
        assert 0.2 < radius < 0.71


def test_noise_transfer_poles_of_flipped_direct_weight():
    flipped = copy.copy(coeffs.map_loop(DESIGN_DELAY))
    flipped.direct = -flipped.direct
    flipped.k2 = -flipped.k2
    assert max(abs(coeffs.noise_transfer_poles(flipped, DESIGN_DELAY))) > 1
