import numpy as np
import pytest

from ridbp import cmfb
from ridbp.decks import BenchError
from ridbp.measure import MeasureError
from ridbp.netlist import NetlistError

PORTS = ("v1p v1n v2p v2n tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 qen0 qen1 qen2 qen3 "
         "vcm ib_gf ib_gr ib_cmfb ib_qenh vdd vss")

# two fingers of a gf load on the line, one turned, and the cmfb diode MPY as two fingers
EXTRACTED = "\n".join([
    f".subckt resonator {PORTS}",
    "X1 xgf_ptp vpb_gf vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1",
    "X2 xgf_ptp vpb_gf vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1",
    "X3 vdd vpb_gf xgf_ptn vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1",
    "X4 vpb_gf vpb_gf vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1",
    "X5 vpb_gf vpb_gf vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1",
    "X6 vpb_gf vcm xcmfb_ca vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5",
    "Cw1 ib_qenh vpb_gf 2.5e-14",
    ".ends",
])


def opened(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return cmfb.Opened({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8"})


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end + 1]


def test_opened_copy_moves_the_load_gates_of_the_extraction(tmp_path):
    header, cells, *levels = opened(tmp_path, EXTRACTED).includes()
    text = cells.read_text()
    kept = subcircuit(text, "resonator")
    copy = subcircuit(text, cmfb.OPENED)
    assert copy[0] == f".subckt {cmfb.OPENED} {PORTS} vpb_gf vpb_gf_loads"

    # the fingers were merged first, and the loop filter's own resonator is untouched
    assert "X1 xgf_ptp vpb_gf vdd vdd" in kept[1] and "m=2" in kept[1]
    assert copy[1].startswith("X1 xgf_ptp vpb_gf_loads vdd vdd") and "m=2" in copy[1]
    assert copy[2].startswith("X3 vdd vpb_gf_loads xgf_ptn vdd")
    assert copy[3].startswith("X4 vpb_gf vpb_gf vdd vdd") and "m=2" in copy[3]
    assert copy[4].startswith("X6 vpb_gf vcm xcmfb_ca vss")
    assert copy[5] == "Cw1 ib_qenh vpb_gf 2.5e-14"
    assert not levels[:-1], "the drawn resonator needs no schematic level"


def test_opened_copy_without_the_gate_line_fails(tmp_path):
    with pytest.raises(NetlistError, match="no transistor"):
        opened(tmp_path, EXTRACTED.replace("vpb_gf", "vpb_other")).includes()


def test_opened_copy_needs_signoff():
    with pytest.raises(BenchError, match="not run by signoff"):
        cmfb.Opened({})


def test_loop_filter_breaks_the_sense_wires_and_the_load_gates():
    deck = cmfb.loop_filter(89, cmfb.injections()).splitlines()
    assert "xgmin inp inn v1p v1n sensep sensen vcm ib_gmin vdd 0 gm_in" in deck
    resonator = next(line for line in deck if line.startswith("xres "))
    assert resonator.split()[-3:] == ["vpb_gf", "vpb_gf_loads", cmfb.OPENED]
    # code 89 on the banks, QEN 6, and real next stages in place of ideal loads
    assert "vtune0 tune0 0 {vdd}" in deck and "vtune1 tune1 0 {0}" in deck
    assert "rqen1 qen1 vdd 1k" in deck and "rqen0 qen0 0 1k" in deck
    assert "xdac bit bitb v1p v1n v2n v2p ib_dac vdd 0 dac" in deck
    assert "xlatch yp yn clk dp dn vdd 0 strongarm" in deck
    assert not [line for line in deck if line[:1].lower() == "c"]


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert cmfb.main([]) == 1
    assert "pm_deg" not in capsys.readouterr().out


class Recorded:
    """Stands in for a signoff run: each simulation writes the given files into the folder."""

    def __init__(self, folder, files):
        self.folder = folder
        self.files = files

    def simulate(self, name, body):
        for file, text in self.files.items():
            (self.folder / file).write_text(text)
        return self.folder


def columns(*arrays):
    return "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(arrays)) + "\n"


def test_steps_are_read_in_their_own_windows(tmp_path):
    times = np.linspace(0, cmfb.STEP_STOP, 22001)
    def response(start, change, tau):
        late = np.clip(times - start, 0, None)
        return 0.9 + np.where(times >= start, change * (1 - np.exp(-late / tau)), 0.0)
    first = response(cmfb.STEP_START["v1"], 10e-3, 5e-9)
    second = response(cmfb.STEP_START["v2"], -14e-3, 3e-9)
    recorded = Recorded(tmp_path, {"cmfb_step.dat": columns(times, first, times, second)})
    steps = cmfb.common_mode_steps(recorded, 89)
    assert steps["v1"] == pytest.approx((10e-3, 0.0, 5e-9 * np.log(50)), rel=0.02, abs=1e-6)
    assert steps["v2"] == pytest.approx((-14e-3, 0.0, 3e-9 * np.log(50)), rel=0.02, abs=1e-6)


def test_return_ratios_are_read_for_both_loops(tmp_path):
    frequencies = np.logspace(1, 10, 451)
    ratio = 100 / (1 + 1j * frequencies / 1e5)
    files = {"cmfb_v1.dat": columns(frequencies, ratio.real, ratio.imag),
             "cmfb_v2.dat": columns(frequencies, -ratio.real, -ratio.imag)}
    ratios = cmfb.return_ratios(Recorded(tmp_path, files), 89)
    assert ratios["v1"][1][0] == pytest.approx(100 - 0.01j, rel=1e-6)
    assert ratios["v2"][1][0] == pytest.approx(-100 + 0.01j, rel=1e-6)
    assert ratios["v1"][0][-1] == pytest.approx(1e10)


def test_a_garbled_return_ratio_fails(tmp_path):
    files = {"cmfb_v1.dat": "1 2\n3 4\n", "cmfb_v2.dat": ""}
    with pytest.raises(MeasureError):
        cmfb.return_ratios(Recorded(tmp_path, files), 89)
