"""The ngspice runner and the decks that the benches and the characterisation share."""

import os
import pathlib
import re
import subprocess

import numpy as np

from ridbp import coeffs, measure
from ridbp.netlist import merge_parallel

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET = coeffs.FS / 4
BAND = 1e6
PERIOD = coeffs.T

# One Q-enhancement code serves every corner. Code 8 left the loop filter undamped at ss, -40 C
# and 1.71 V with low passives, so the code is 6.
QEN_CODE = 6

COARSE_CODES = (0, 64, 128, 192, 255)
INPUT_COMMON_MODE = 0.9
TEST_AMPLITUDE = 0.100
CLOCK_START = 150e-9
TUNE_RELEASE = 500e-9


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


class Environment:
    """What signoff hands a command bench, read from its variables."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.corner = environ.get("SIGNOFF_CORNER", "")

    def includes(self):
        """Files that a deck includes: models, cells and the levels above them."""
        cells = pathlib.Path(self.netlist)
        text = cells.read_text()
        # the extracted resonator comes in signoff's netlist once the block is drawn
        drawn = re.search(r"^\.subckt\s+resonator\s", text, re.I | re.M)
        if drawn:
            # the extraction writes every finger and unit capacitor as a device of its own, which
            # more than doubles the time of a transient; the merged copy is the same circuit
            cells = self.folder / "cells_merged.spice"
            cells.write_text(merge_parallel(text))
        levels = [] if drawn else [ROOT / "design" / "resonator.spice"]
        return [self.header, cells, *levels, ROOT / "design" / "ridbp.spice"]

    def simulate(self, name, body):
        """Run one ngspice deck in the run folder and return the folder."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        parts = [f"* {name}", *(f".include {path}" for path in self.includes()), body, ".end"]
        deck.write_text("\n".join(parts) + "\n")
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        run = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.folder,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
        text = log.read_text(errors="replace") if log.exists() else ""
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if run.returncode != 0 or errors or "simulation(s) aborted" in text:
            detail = "; ".join(errors[:3]) or run.stderr.strip()[-300:] or f"exit {run.returncode}"
            raise BenchError(f"{name}: ngspice failed: {detail} (see {log})")
        return self.folder


def read_vectors(path, count):
    """Time and values of a wrdata file of `count` real vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise BenchError(f"{path.name}: expected {2 * count} columns, found {data.shape[1]}")

    # ngspice repeats a time point at each breakpoint; keep the later one
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def edges(times, values, threshold, rising=True):
    """Times at which a waveform crosses a threshold: rising, falling, or both for None."""
    above = values > threshold
    if rising is None:
        crossing = above[1:] != above[:-1]
    elif rising:
        crossing = above[1:] & ~above[:-1]
    else:
        crossing = ~above[1:] & above[:-1]
    index = np.flatnonzero(crossing)
    share = (threshold - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def static_pins(prefix, code, width, high="vdd"):
    """Static code pins, each tied to a rail through 1 kohm."""
    lines = []
    for bit in range(width):
        rail = high if code >> bit & 1 else "0"
        lines.append(f"r{prefix}{bit} {prefix}{bit} {rail} 1k")
    return "\n".join(lines)


def tune_sequence(code, release):
    """Tuning pins that hold every bank switch on until release, then carry the code.

    A bank node behind an off switch floats, and one that is off while the supply rises is
    carried up with the resonator node and leaks back to 0 V only over milliseconds, which
    lowers the bank's capacitance and raises the notch by about 1%. The code is therefore
    written after power-up from all ones, as the receiver's trim does.
    """
    lines = []
    for bit in range(8):
        if code >> bit & 1:
            shape = "pwl(0 0 100n {vdd})"
        else:
            shape = f"pwl(0 0 100n {{vdd}} {release} {{vdd}} {release + 10e-9} 0)"
        lines += [f"vtunesource{bit} tunesource{bit} 0 {shape}", f"rtune{bit} tunesource{bit} tune{bit} 1k"]
    return "\n".join(lines)


def code_sources(prefix, code, width):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}"
                     for bit in range(width))


def code_alters(prefix, code, width, vdd):
    return "\n".join(f"alter v{prefix}{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(width))


def reference_current():
    """IREF as the receiver bias generator gives it: a fixed voltage across res_high_po."""
    # 39.2 um of the 0.35 um resistor gives 20 uA from 0.8 V at the typical corner
    # the reference follows the supply up from zero and reaches 0.8 V with it, so that bias and
    # every common-mode loop start together
    return "\n".join([
        "ebandgap bandgap 0 vdd 0 {0.8/vdd}",
        "xrref bandgap refsense 0 sky130_fd_pr__res_high_po_0p35 l=39.2 mult=1",
        "vrefsense refsense 0 0",
        "fref vdd iref vrefsense 1",
    ])


def code_pins():
    return " ".join(f"tune{bit}" for bit in range(8)) + " " + " ".join(f"qen{bit}" for bit in range(4))


def input_pair(positive, negative):
    """The IF input through a 100 ohm differential source."""
    return "\n".join([
        f"vinp sourcep 0 {positive}",
        f"vinn sourcen 0 {negative}",
        "rinp sourcep inp 50",
        "rinn sourcen inn 50",
    ])


def loop_filter(tune_lines, qen_code, input_lines):
    """The top level's loop filter with the bit held low and a StrongARM as its load."""
    return "\n".join([
        "vdd vdd 0 {vdd}",
        reference_current(),
        input_lines,
        tune_lines,
        static_pins("qen", qen_code, 4),
        "vbit bit 0 0",
        "vbitb bitb 0 {vdd}",
        "vclk clk 0 0",
        f"xloop vdd 0 inp inn iref {code_pins()} bit bitb v1p v1n v2p v2n yp yn loopfilter",
        "xlatch yp yn clk dp dn vdd 0 strongarm",
    ])


def quiet_input(ac=False):
    if ac:
        return input_pair(f"dc {INPUT_COMMON_MODE} ac 0.5", f"dc {INPUT_COMMON_MODE} ac 0.5 180")
    return input_pair(f"dc {INPUT_COMMON_MODE}", f"dc {INPUT_COMMON_MODE}")


def sweep(environment, name, codes, start, stop, points, circuit=None):
    """Resonance and Q at each code, from one AC run of circuit(tune_lines), the loop filter by default."""
    if circuit is None:
        def circuit(tune_lines):
            return loop_filter(tune_lines, QEN_CODE, quiet_input(ac=True))
    control = [".control"]
    for code in codes:
        control += [code_alters("tune", code, 8, environment.vdd),
                    f"ac lin {points} {start} {stop}",
                    f"wrdata {name}_{code}.dat v(v2p)-v(v2n)",
                    "destroy all"]
    control.append(".endc")
    folder = environment.simulate(name, circuit(code_sources("tune", codes[0], 8)) + "\n" + "\n".join(control))
    return resonances(folder, name, codes)


def resonances(folder, name, codes):
    """Resonance and Q at each code, from the complex responses that a sweep wrote."""
    results = {}
    for code in codes:
        data = np.loadtxt(folder / f"{name}_{code}.dat", ndmin=2)
        if data.shape[1] != 3:
            raise BenchError(f"{name}: code {code} gave no complex response")
        results[code] = measure.resonance(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return results


def trim(environment, sweep=sweep):
    """Tuning code whose resonance lies nearest fs/4, with its resonance and Q, from the given sweep."""
    coarse = sweep(environment, "trim_coarse", COARSE_CODES, 20e6, 200e6, 4501)
    guess = measure.predict_code({code: found[0] for code, found in coarse.items()}, TARGET)
    codes = sorted({min(255, max(0, guess + step)) for step in range(-2, 3)})
    fine = sweep(environment, "trim_fine", codes, 47e6, 53e6, 3001)
    code = measure.nearest_code({code: found[0] for code, found in fine.items()}, TARGET)
    return code, fine[code][0], fine[code][1]


def noise_density(environment, code, frequency):
    """Input-referred noise density of the loop filter at a code and frequency, in nV/rtHz.

    This is an estimate from .noise at the operating point. ngspice has no periodic noise analysis
    and its devices are silent in transient, so the clocked loop's own noise is not included.
    """
    body = "\n".join([
        # the noise analysis needs one input source, split into the pair by noiseless sources
        loop_filter(code_sources("tune", code, 8), QEN_CODE, "\n".join([
            "vin drive 0 dc 0 ac 1",
            f"vinputcommon inputcommon 0 {INPUT_COMMON_MODE}",
            "esourcep sourcep inputcommon drive 0 0.5",
            "esourcen sourcen inputcommon drive 0 -0.5",
            "rinp sourcep inp 50",
            "rinn sourcen inn 50",
        ])),
        # KLU gives wrong noise figures
        ".options sparse",
        ".control",
        f"noise v(v2p,v2n) vin lin 1 {frequency} {frequency}",
        "setplot noise1",
        "let density = 1e9 * inoise_spectrum",
        "echo \"input_nv = $&density\"",
        ".endc",
    ])
    folder = environment.simulate("noise", body)
    found = re.search(r"^input_nv = ([-+0-9.eE]+)\s*$", (folder / "noise.log").read_text(), re.M)
    if not found:
        raise BenchError("noise: the log holds no input_nv")
    return float(found.group(1))


def whole_modulator(code, cycles, tone, records, step, phase=0.0):
    """The modulator powered up from zero supply, driven at -6 dBFS, with its clock, in steps of at most `step`.

    records maps the name of each file written to the vectors that it holds, and phase is the
    tone's phase at time zero in degrees.
    """
    vectors = [vector for names in records.values() for vector in names]
    stop = CLOCK_START + cycles * PERIOD
    return "\n".join([
        "vdd vdd 0 pwl(0 0 100n {vdd})",
        reference_current(),
        input_pair(f"sin({INPUT_COMMON_MODE} {TEST_AMPLITUDE / 2} {tone} 0 0 {phase})",
                   f"sin({INPUT_COMMON_MODE} {-TEST_AMPLITUDE / 2} {tone} 0 0 {phase})"),
        f"vclock clocksource 0 pulse(0 {{vdd}} {CLOCK_START} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
        "rclock clocksource clk 50",
        "cclock clk 0 50f",
        tune_sequence(code, TUNE_RELEASE),
        static_pins("qen", QEN_CODE, 4),
        f"xdut vdd 0 inp inn clk iref {code_pins()} bit ridbp",
        "cbit bit 0 5f",
        ".save " + " ".join(vectors),
        ".control",
        f"tran 20p {stop} 0 {step}",
        *(f"wrdata {name}.dat " + " ".join(names) for name, names in records.items()),
        ".endc",
    ])
