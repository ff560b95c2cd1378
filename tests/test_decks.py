import pathlib
import re
import subprocess

import numpy as np
import pytest

from ridbp import decks

ROOT = pathlib.Path(__file__).parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
FIGURE = re.compile(r"(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")

COMPARATOR = ["ideal_kit.spice", "ideal_srlatch.spice", "ideal_strongarm.spice", "ideal_bias.spice",
              "ideal_gm_sum.spice"]
TRANSCONDUCTOR = ["ideal_kit.spice", "ideal_gm_res.spice"]
STRONGARM = {
    "polarity": 1,
    "offset": 0,
    "hysteresis": 0,
    "delay_high": 0.3e-9,
    "delay_low": 0.3e-9,
    "kick": 0,
    "supply": 100e-6,
    "least_common": 0,
}
SUMMER = {"sum_gain": 2.2, "sum_offset": 0, "direct": 0.053, "sum_common": 1.2}


def simulate(folder, bench, cells, parameters):
    # assembled as signoff does, with stand-in cells in place of the models and netlists
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    lines = [f"* {bench} with stand-in cells", ".param vdd=1.8", f".param {settings}"]
    lines += [f".include {CASES / cell}" for cell in cells]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    run = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300
    )
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    assert "No. of Data Rows" in log, "the deck ran no simulation"

    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
    return figures, log


def strongarm(**changes):
    return {**STRONGARM, **SUMMER, **changes}


@pytest.mark.parametrize(
    "offset, hysteresis",
    [(3e-3, 0), (-3e-3, 0), (3e-3, 4e-3), (3e-3, -4e-3)],
)
def test_offset_and_hysteresis(tmp_path, offset, hysteresis):
    figures, _ = simulate(
        tmp_path, "offset", COMPARATOR, strongarm(offset=offset, hysteresis=hysteresis)
    )
    assert figures["offset_mv"] == pytest.approx([1000 * offset], abs=0.01)
    assert figures["hysteresis_mv"] == pytest.approx([1000 * hysteresis], abs=0.01)


@pytest.mark.parametrize("offset", [60e-3, -60e-3])
def test_offset_outside_search_prints_none(tmp_path, offset):
    figures, log = simulate(tmp_path, "offset", COMPARATOR, strongarm(offset=offset))
    assert "offset_mv" not in figures and "hysteresis_mv" not in figures
    assert "offset outside the 50 mV search range" in log


@pytest.mark.parametrize(
    "changes",
    [{"delay_high": 1, "delay_low": 1}, {"polarity": -1}],
    ids=["never_decides", "inverted"],
)
def test_offset_without_decision_prints_none(tmp_path, changes):
    figures, log = simulate(tmp_path, "offset", COMPARATOR, strongarm(**changes))
    assert "offset_mv" not in figures and "hysteresis_mv" not in figures
    assert "offset outside the 50 mV search range" in log


@pytest.mark.parametrize("high, low", [(0.3, 0.5), (0.5, 0.3)])
def test_resolve_time_for_each_sign(tmp_path, high, low):
    parameters = strongarm(delay_high=high * 1e-9, delay_low=low * 1e-9)
    figures, _ = simulate(tmp_path, "comparator", COMPARATOR, parameters)

    # the flop takes q at the falling clock edge, 2.5 ns after the rising one
    assert figures["resolve_ns"] == pytest.approx([high, low], abs=0.005)
    assert figures["setup_ns"] == pytest.approx([2.5 - high, 2.5 - low], abs=0.005)
    assert figures["supply_ua"] == pytest.approx([100], rel=1e-3)
    assert figures["kickback_mv"] == pytest.approx([0], abs=1e-3)
    assert figures["kickback_cm_mv"] == pytest.approx([0], abs=1e-3)


def test_kickback_from_input_current(tmp_path):
    # 0.1 uA drawn from inp through the 4 kohm source moves it by 0.4 mV
    figures, _ = simulate(tmp_path, "comparator", COMPARATOR, strongarm(kick=0.1e-6))
    assert figures["kickback_mv"] == pytest.approx([0.4], abs=0.01)
    assert figures["kickback_cm_mv"] == pytest.approx([0.2], abs=0.01)


@pytest.mark.parametrize("common", [1.05, 1.35])
def test_comparator_at_summer_common_mode(tmp_path, common):
    # the kick reads 0.2 mV in common mode only if the inputs sit where the deck measures from
    figures, _ = simulate(tmp_path, "comparator", COMPARATOR, strongarm(kick=0.1e-6, sum_common=common))
    assert figures["input_cm_v"] == pytest.approx([common], abs=1e-4)
    assert figures["kickback_cm_mv"] == pytest.approx([0.2], abs=0.01)
    assert figures["resolve_ns"] == pytest.approx([0.3, 0.3], abs=0.005)


@pytest.mark.parametrize("common", [1.05, 1.35])
def test_offset_at_summer_common_mode(tmp_path, common):
    figures, _ = simulate(tmp_path, "offset", COMPARATOR, strongarm(offset=3e-3, sum_common=common))
    assert figures["input_cm_v"] == pytest.approx([common], abs=1e-4)
    assert figures["offset_mv"] == pytest.approx([3], abs=0.01)


# a comparator that decides low below 0.6 V of input common mode, fed at 0.5 V and at 0.7 V
@pytest.mark.parametrize("common, decides", [(0.5, False), (0.7, True)])
def test_comparator_follows_summer_common_mode(tmp_path, common, decides):
    parameters = strongarm(least_common=0.6, sum_common=common)
    figures, log = simulate(tmp_path, "comparator", COMPARATOR, parameters)
    assert ("resolve_ns" in figures) == decides
    assert ("no decision for +1 mV" in log) != decides
    figures, log = simulate(tmp_path, "offset", COMPARATOR, parameters)
    assert ("offset_mv" in figures) == decides
    assert ("offset outside the 50 mV search range" in log) != decides


@pytest.mark.parametrize(
    "changes",
    [{"delay_high": 1, "delay_low": 1}, {"offset": 5e-3}, {"polarity": -1}],
    ids=["never_decides", "decides_low", "inverted"],
)
def test_no_decision_prints_no_resolve_time(tmp_path, changes):
    figures, log = simulate(tmp_path, "comparator", COMPARATOR, strongarm(**changes))
    assert "resolve_ns" not in figures and "setup_ns" not in figures
    assert "no decision for +1 mV" in log and "no decision for -1 mV" in log


@pytest.mark.parametrize("cubic", [0, 2.5, -2.5])
def test_compression_of_known_cubic(tmp_path, cubic):
    figures, _ = simulate(
        tmp_path, "compress", TRANSCONDUCTOR, {"gain": 100e-6, "cubic": cubic}
    )

    # the fundamental of vd^3 at peak V is 3/4 V^3, at 200 mV and 20 mV differential
    large = 1 - 0.75 * cubic * 0.2 ** 2
    small = 1 - 0.75 * cubic * 0.02 ** 2
    assert figures["gm_drop_pct"] == pytest.approx([100 * (1 - large / small)], abs=0.02)
    assert figures["gm_res_us"] == pytest.approx([100 * small], rel=1e-3)


def test_dead_transconductor_prints_no_drop(tmp_path):
    figures, _ = simulate(tmp_path, "compress", TRANSCONDUCTOR, {"gain": 0, "cubic": 0})
    assert "gm_drop_pct" not in figures


CHAIN = ["ideal_kit.spice", "ideal_srlatch.spice", "ideal_strongarm.spice", "ideal_gm_sum.spice"]


def chain(**changes):
    return {**STRONGARM, **SUMMER, **changes}


@pytest.mark.parametrize("sum_offset", [5e-3, -5e-3, 10e-3])
def test_chain_offset_of_known_summer(tmp_path, sum_offset):
    figures, _ = simulate(tmp_path, "chain_offset", CHAIN, chain(sum_offset=sum_offset))
    assert figures["offset_mv"] == pytest.approx([1000 * sum_offset], abs=0.05)

    # both pairs take the input, and the direct path steps by twice its weight
    assert figures["gain_vv"] == pytest.approx([4.4], rel=1e-3)
    assert figures["direct_mv"] == pytest.approx([-106], abs=0.1)


@pytest.mark.parametrize("common", [1.05, 1.35])
def test_chain_offset_prints_summer_common_mode(tmp_path, common):
    figures, _ = simulate(tmp_path, "chain_offset", CHAIN, chain(sum_common=common, sum_offset=5e-3))
    assert figures["input_cm_v"] == pytest.approx([common], abs=1e-4)
    assert figures["offset_mv"] == pytest.approx([5], abs=0.05)


@pytest.mark.parametrize("sum_gain", [1.1, 4.4])
def test_chain_offset_is_referred_to_comparator_input(tmp_path, sum_gain):
    figures, _ = simulate(
        tmp_path, "chain_offset", CHAIN, chain(sum_gain=sum_gain, sum_offset=5e-3)
    )
    assert figures["offset_mv"] == pytest.approx([5], abs=0.05)
    assert figures["gain_vv"] == pytest.approx([2 * sum_gain], rel=1e-3)


@pytest.mark.parametrize("direct", [0, 0.02])
def test_chain_offset_leaves_direct_path_out(tmp_path, direct):
    figures, _ = simulate(
        tmp_path, "chain_offset", CHAIN, chain(direct=direct, sum_offset=5e-3)
    )
    assert figures["offset_mv"] == pytest.approx([5], abs=0.05)
    assert figures["direct_mv"] == pytest.approx([-2000 * direct], abs=0.1)


def test_chain_offset_adds_comparator_offset(tmp_path):
    figures, _ = simulate(
        tmp_path, "chain_offset", CHAIN, chain(offset=3e-3, hysteresis=2e-3, sum_offset=-5e-3)
    )
    assert figures["offset_mv"] == pytest.approx([-2], abs=0.05)


@pytest.mark.parametrize(
    "changes",
    [{"sum_offset": 0.3}, {"sum_offset": -0.3}, {"sum_offset": 0.2}, {"sum_offset": -0.2}],
    ids=["above", "below", "above_for_high_bit", "below_for_low_bit"],
)
def test_chain_offset_outside_search_prints_none(tmp_path, changes):
    figures, log = simulate(tmp_path, "chain_offset", CHAIN, chain(**changes))
    assert "offset_mv" not in figures and "gain_vv" not in figures
    assert "offset outside the 50 mV search range" in log


@pytest.mark.parametrize(
    "changes",
    [{"sum_gain": 0}, {"polarity": -1}, {"delay_high": 1, "delay_low": 1}],
    ids=["dead_summer", "inverted", "never_decides"],
)
def test_chain_offset_without_decision_prints_none(tmp_path, changes):
    figures, log = simulate(tmp_path, "chain_offset", CHAIN, chain(**changes))
    assert "offset_mv" not in figures
    assert "offset outside the 50 mV search range" in log


def test_environment_needs_signoff():
    with pytest.raises(decks.BenchError, match="not run by signoff"):
        decks.Environment({})


def test_static_pins():
    lines = decks.static_pins("tune", 0b101, 3).split("\n")
    assert lines == ["rtune0 tune0 vdd 1k", "rtune1 tune1 0 1k", "rtune2 tune2 vdd 1k"]


def test_edges_in_each_direction():
    times = np.arange(6.0)
    values = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 2.0])
    assert list(decks.edges(times, values, 1.0, rising=True)) == [0.5, 4.5]
    assert list(decks.edges(times, values, 1.0, rising=False)) == [2.5]
    assert list(decks.edges(times, values, 1.0, rising=None)) == [0.5, 2.5, 4.5]
