"""Common-mode loops of V1 and V2 on the extracted resonator, at the corner's own trim code."""

import argparse
import pathlib
import sys

from ridbp import measure
from ridbp.decks import (QEN_CODE, BenchError, Environment, code_sources, quiet_input, read_vectors,
                         reference_current, static_pins, trim)
from ridbp.netlist import NetlistError, split_gate
from ridbp.post import read_columns

# cmfb drives the gate line of the gf loads, and its own diode MPY sits on that line too
GATE_LINE = "vpb_gf"
LOAD_GATES = "vpb_gf_loads"
OPENED = "resonator_opened"

STEP_CURRENT = 5e-6
STEP_START = {"v1": 200e-9, "v2": 1200e-9}
STEP_STOP = 2200e-9


class Opened(Environment):
    """The extracted resonator with a copy whose gf loads take their gate from a pin of their own."""

    def includes(self):
        header, cells, *levels = super().includes()
        opened = self.folder / "cells_opened.spice"
        opened.write_text(split_gate(pathlib.Path(cells).read_text(), "resonator", GATE_LINE, LOAD_GATES, OPENED))
        return [header, opened, *levels]


def loop_filter(code, extra):
    """The loop filter as the top level builds it, with gm_in's sense wires and the gf load gates brought out.

    The StrongARM loads gm_sum, and the tuning code and QEN are static. The bit and its complement are
    both held low, so that both switches of each DAC pair are on, as in the drivers' make-before-break
    overlap, and each output carries half its current. That is the loop's mean state: a held bit
    instead puts 35 to 45 mV of differential offset on the nodes, which the running loop never holds,
    and turns the common-mode transconductance of gf and gr into a right-half-plane pole at ss_cold.
    """
    tune = " ".join(f"tune{bit}" for bit in range(8))
    qen = " ".join(f"qen{bit}" for bit in range(4))
    return "\n".join([
        "vdd vdd 0 {vdd}",
        reference_current(),
        quiet_input(),
        code_sources("tune", code, 8),
        static_pins("qen", QEN_CODE, 4),
        "vbit bit 0 0",
        "vbitb bitb 0 0",
        "vclk clk 0 0",
        "xbias iref ib_gmin ib_gf ib_gr ib_cmfb ib_qenh ib_dac ib_sum vcm vdd 0 bias",
        "xgmin inp inn v1p v1n sensep sensen vcm ib_gmin vdd 0 gm_in",
        f"xres v1p v1n v2p v2n {tune} {qen} vcm ib_gf ib_gr ib_cmfb ib_qenh vdd 0 {GATE_LINE} {LOAD_GATES} {OPENED}",
        "xdac bit bitb v1p v1n v2n v2p ib_dac vdd 0 dac",
        "xsum v1p v1n v2p v2n bit yp yn ib_sum vdd 0 gm_sum",
        "xlatch yp yn clk dp dn vdd 0 strongarm",
        extra,
    ])


def injections():
    """Middlebrook's voltage and current injections, in common mode at the sense wires and at the load gates."""
    return "\n".join([
        "vinj1p sensep v1p dc 0 ac 0",
        "vinj1n sensen v1n dc 0 ac 0",
        "iinj1p 0 sensep dc 0 ac 0",
        "iinj1n 0 sensen dc 0 ac 0",
        f"vinj2 {LOAD_GATES} {GATE_LINE} dc 0 ac 0",
        f"iinj2 0 {LOAD_GATES} dc 0 ac 0",
    ])


def return_ratios(environment, code):
    """Frequencies and return ratios of the V1 and V2 loops, each with the other loop closed."""
    # Each loop's ratio combines the two injections as T = (Tv Ti - 1) / (Tv + Ti + 2), which holds
    # whatever the impedances on either side of the break.
    control = "\n".join([
        ".control",
        "save v(v1p) v(v1n) v(sensep) v(sensen) i(vinj1p) i(vinj1n) "
        f"v({LOAD_GATES}) v({GATE_LINE}) i(vinj2)",
        "alter vinj1p ac = 1",
        "alter vinj1n ac = 1",
        "ac dec 50 10 1e10",
        "let tv = -(v(v1p) + v(v1n)) / (v(sensep) + v(sensen))",
        "alter vinj1p ac = 0",
        "alter vinj1n ac = 0",
        "alter iinj1p ac = 1",
        "alter iinj1n ac = 1",
        "ac dec 50 10 1e10",
        "let ireturn = i(vinj1p) + i(vinj1n)",
        "let ti = ireturn / (2 - ireturn)",
        "let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)",
        "wrdata cmfb_v1.dat t",
        "alter iinj1p ac = 0",
        "alter iinj1n ac = 0",
        "alter vinj2 ac = 1",
        "ac dec 50 10 1e10",
        f"let tv = -v({GATE_LINE}) / v({LOAD_GATES})",
        "alter vinj2 ac = 0",
        "alter iinj2 ac = 1",
        "ac dec 50 10 1e10",
        "let ti = i(vinj2) / (1 - i(vinj2))",
        "let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)",
        "wrdata cmfb_v2.dat t",
        ".endc",
    ])
    folder = environment.simulate("cmfb", loop_filter(code, injections()) + "\n" + control)
    ratios = {}
    for loop in ("v1", "v2"):
        data = read_columns(folder / f"cmfb_{loop}.dat", 3)
        ratios[loop] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
    return ratios


def common_mode_steps(environment, code):
    """Common mode of V1 and V2 after a current step into each node pair in turn, loops closed."""
    def step(node, start):
        shape = f"pwl(0 0 {start} 0 {start + 100e-12} {STEP_CURRENT})"
        return f"istep{node} 0 {node} {shape}"

    extra = "\n".join([
        "vsensep sensep v1p 0",
        "vsensen sensen v1n 0",
        f"vgate {LOAD_GATES} {GATE_LINE} 0",
        step("v1p", STEP_START["v1"]),
        step("v1n", STEP_START["v1"]),
        step("v2p", STEP_START["v2"]),
        step("v2n", STEP_START["v2"]),
        ".save v(v1p) v(v1n) v(v2p) v(v2n)",
        ".control",
        f"tran 0.1n {STEP_STOP} 0 0.1n",
        "wrdata cmfb_step.dat (v(v1p) + v(v1n)) / 2 (v(v2p) + v(v2n)) / 2",
        ".endc",
    ])
    folder = environment.simulate("cmfb_step", loop_filter(code, extra))
    times, (first, second) = read_vectors(folder / "cmfb_step.dat", 2)
    results = {}
    for loop, values, stop in (("v1", first, STEP_START["v2"]), ("v2", second, STEP_STOP)):
        window = times < stop
        results[loop] = measure.step_settling(times[window], values[window], STEP_START[loop])
    return results


def main(argv=None):
    argparse.ArgumentParser(prog="ridbp.cmfb").parse_args(argv)
    try:
        environment = Opened()
        code, _, _ = trim(environment)
        ratios = return_ratios(environment, code)
        steps = common_mode_steps(environment, code)
        print(f"code = {code}")
        for loop in ("v1", "v2"):
            frequencies, ratio = ratios[loop]
            frequency, phase = measure.unity_crossing(frequencies, ratio)
            print(f"{loop}_lf_sign = {1 if ratio[0].real > 0 else -1}")
            print(f"{loop}_lf_gain = {abs(ratio[0]):.1f}")
            print(f"{loop}_unity_mhz = {frequency / 1e6:.2f}")
            print(f"{loop}_unity_phase_deg = {phase:.2f}")
            print(f"{loop}_encirclements = {measure.encirclements(frequencies, ratio)}")
            change, overshoot, settling = steps[loop]
            print(f"{loop}_step_mv = {1e3 * change:.3f}")
            print(f"{loop}_step_overshoot_pct = {100 * overshoot:.2f}")
            print(f"{loop}_step_settling_ns = {1e9 * settling:.2f}")

        # a loop whose opened ratio starts at -180 degrees is not given a margin
        refused = []
        for loop in ("v1", "v2"):
            try:
                print(f"pm_deg = {measure.phase_margin(*ratios[loop]):.2f}")
            except measure.MeasureError as error:
                refused.append(f"{loop}: {error}")
        if refused:
            raise BenchError("; ".join(refused))
    except (BenchError, NetlistError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
