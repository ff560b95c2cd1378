"""Command benches: trim search, notch, ring and the whole modulator on transistors."""

import argparse
import cmath
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ridbp import coeffs, inband, measure, model
from ridbp.netlist import NetlistError, merge_parallel

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET = coeffs.FS / 4
PERIOD = coeffs.T

# One Q-enhancement code serves every corner. Code 8 left the loop filter undamped at ss, -40 C
# and 1.71 V with low passives, so the code is 6.
QEN_CODE = 6

COARSE_CODES = (0, 64, 128, 192, 255)
INPUT_COMMON_MODE = 0.9
TEST_AMPLITUDE = 0.100
CLOCK_START = 150e-9
TUNE_RELEASE = 500e-9
CYCLES = 620
RECORD = 512
BAND = 1e6

# five coherent tones across the band for the model's SNDR, as bins of fs/4 in a record of
# MODEL_CYCLES; none sits at fs/4 itself, where the alias of its third harmonic would fall on it
MODEL_CYCLES = 65536
MODEL_SETTLE = 512
MODEL_BINS = (-147, -81, -17, 49, 115)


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


def sweep(environment, name, codes, start, stop, points):
    """Resonance and Q of the loop filter at each code, from one AC run."""
    control = [".control"]
    for code in codes:
        control += [code_alters("tune", code, 8, environment.vdd),
                    f"ac lin {points} {start} {stop}",
                    f"wrdata {name}_{code}.dat v(v2p)-v(v2n)",
                    "destroy all"]
    control.append(".endc")
    body = loop_filter(code_sources("tune", codes[0], 8), QEN_CODE, quiet_input(ac=True)) + "\n" + "\n".join(control)
    folder = environment.simulate(name, body)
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


def notch(environment):
    code, frequency, quality = trim(environment)
    print(f"error_pct = {100 * (frequency - TARGET) / TARGET:.4f}")
    print(f"code = {code}")
    print(f"q = {quality:.1f}")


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


def noise(environment):
    code, frequency, _ = trim(environment)
    print(f"code = {code}")
    print(f"input_nv = {noise_density(environment, code, frequency):.2f}")


def read_vectors(path, count):
    """Time and values of a wrdata file of `count` real vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise BenchError(f"{path.name}: expected {2 * count} columns, found {data.shape[1]}")

    # ngspice repeats a time point at each breakpoint; keep the later one
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def ring(environment):
    code, frequency, _ = trim(environment)
    kick_start, kick_width = 400e-9, 1e-9
    stop = kick_start + 210 / frequency
    body = "\n".join([
        loop_filter(code_sources("tune", code, 8), QEN_CODE, quiet_input()),
        f"ikick v2n v2p pulse(0 10u {kick_start} 100p 100p {kick_width} 1)",
        ".control",
        f"tran 0.2n {stop} 0 0.2n",
        "wrdata ring.dat v(v2p)-v(v2n)",
        ".endc",
    ])
    folder = environment.simulate("ring", body)
    times, (values,) = read_vectors(folder / "ring.dat", 1)
    decay = measure.decay_db(times, values, kick_start, kick_start + kick_width + 200e-12, frequency)
    print(f"code = {code}")
    print(f"decay_db = {decay:.2f}")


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


def transient_and_parameters(environment, name, deck, code, frequency, quality):
    """A whole-modulator deck, and the model's block runs alongside it, each ngspice run on one thread."""
    # characterise builds its decks from this module
    from ridbp import characterise

    with ThreadPoolExecutor(max_workers=2) as pool:
        transient = pool.submit(environment.simulate, name, deck)
        characterised = pool.submit(characterise.parameters, environment, code, frequency, quality)
        return transient.result(), characterised.result()


def modulator(environment):
    code, frequency, quality = trim(environment)
    vdd = environment.vdd
    vectors = ["v(bit)", "v(clk)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)", "i(vdd)"]

    # Steps of up to 100 ps keep the bench within CI's time. Against 50 ps they moved the tone by
    # 0.02 dB and agreement_db by 0.02 dB at tt, and 50 ps against 20 ps moved the resonator nodes
    # by 0.23 mV rms of 42 mV.
    deck = whole_modulator(code, CYCLES, coeffs.TONE, {"modulator": vectors}, 100e-12)
    folder, values = transient_and_parameters(environment, "modulator", deck, code, frequency, quality)
    times, (bit, clock, v1p, v1n, v2p, v2n, supply) = read_vectors(folder / "modulator.dat", 7)
    figures = modulator_figures(times, bit, clock, (v1p, v1n), (v2p, v2n), supply, vdd)
    print(f"code = {code}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")

    # the model on the same stimulus, with parameters from this bench's own block runs
    model.write_parameters(folder / "model_parameters.txt", values)
    phase = 2 * math.pi * coeffs.TONE * CLOCK_START
    bits, *_ = model.run(values, folder / "model", coeffs.TONE, TEST_AMPLITUDE, CYCLES, phase=phase)
    cycle = round(coeffs.TONE / coeffs.FS * RECORD)
    transistors = dict(figures)["tone_amplitude"]
    modelled = measure.hann_tone(bits[-RECORD:], cycle)
    difference = measure.level_error_db(modelled, transistors)
    print(f"model_tone_amplitude = {modelled:.5f}")
    print(f"agreement_signed_db = {difference:.3f}")
    print(f"agreement_db = {abs(difference):.3f}")


def model_bench(environment):
    """The model at this corner: SNDR of five tones at -6 dBFS, and the notch at that swing."""
    from ridbp import characterise

    code, frequency, quality = trim(environment)
    values = characterise.parameters(environment, code, frequency, quality)
    model.write_parameters(environment.folder / "model_parameters.txt", values)
    print(f"code = {code}")
    spectra = []
    for index, offset in enumerate(MODEL_BINS):
        tone = (MODEL_CYCLES // 4 + offset) * coeffs.FS / MODEL_CYCLES
        bits, *_ = model.run(values, environment.folder / f"model_{index}", tone, TEST_AMPLITUDE,
                             MODEL_CYCLES + MODEL_SETTLE, seed=index + 1)
        found = inband.hann_sndr(bits[MODEL_SETTLE:], tone, coeffs.FS, TARGET, BAND)
        spectra.append(found)
        print(f"tone_mhz = {tone / 1e6:.6f}")
        print(f"sndr_db = {found.sndr_db:.2f}")
    notch = inband.least_noise(spectra, TARGET, BAND)
    if not math.isfinite(notch):
        raise BenchError("the model's noise within twice the band has no minimum")
    print(f"notch_swing_pct = {100 * (notch - TARGET) / TARGET:.4f}")


def spectrum(environment, cycles, settle, tone, phase=0.0, records=None):
    """In-band SNDR of a long record of the modulator at one input phase, against the model and the ideal loop.

    phase is the input tone's phase at time zero in degrees. The model and the ideal loop run on
    the same tone, phase and record, the model without its input noise, since devices are silent in
    transient. records names the output folder of an earlier run of the spectrum benches, whose
    transistor bits of this bench and corner, made at the same tone and phase, are judged again in
    place of a new transient.
    """
    from ridbp import characterise

    if settle < 100 or cycles - settle < 1024:
        raise BenchError(f"{cycles} cycles leave too short a record after {settle} cycles of settling")
    code, frequency, quality = trim(environment)
    vdd = environment.vdd
    if records is None:
        vectors = ["v(bit)", "v(clk)"]
        nodes = ["v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.yp)", "v(xdut.yn)"]
        deck = whole_modulator(code, cycles, tone, {"spectrum": vectors, "spectrum_nodes": nodes}, 50e-12, phase)
        folder, values = transient_and_parameters(environment, "spectrum", deck, code, frequency, quality)
        times, (bit, clock) = read_vectors(folder / "spectrum.dat", 2)

        rising = edges(times, clock, vdd / 2, rising=True)
        if rising.size < cycles - settle:
            raise BenchError(f"only {rising.size} clock edges were seen")
        instants = rising[settle:] - 0.1e-9
        bits = measure.sample_bits(times, bit, instants, vdd / 2, 0.3 * vdd)
    else:
        # signoff runs each bench and corner in OUT/spec/BENCH/CORNER
        run = environment.folder
        stored = pathlib.Path(records) / "spec" / run.parent.name / run.name / "spectrum_bits.txt"
        bits = inband.read_record(stored, cycles - settle, phase, tone)
        values = characterise.parameters(environment, code, frequency, quality)
    inband.write_record(environment.folder / "spectrum_bits.txt", bits, phase, tone)

    # The model and the ideal loop start at the first rising edge, with the input's phase there. A
    # transistor bit sampled before edge k was decided at edge k - 1, so their records start one
    # cycle before the transistors' record.
    model.write_parameters(environment.folder / "model_parameters.txt", values)
    start = 2 * math.pi * tone * CLOCK_START + math.radians(phase)
    quiet = dict(values, noise_density=0.0)
    model_bits, *_ = model.run(quiet, environment.folder / "model", tone, TEST_AMPLITUDE, cycles, phase=start)
    transfer = coeffs.signal_transfer(tone)
    amplitude = abs(transfer) * TEST_AMPLITUDE / coeffs.FULL_SCALE
    ideal_bits = inband.ideal_loop(amplitude, tone, cycles, coeffs.FS, phase=start + cmath.phase(transfer))
    record = slice(settle - 1, settle - 1 + bits.size)

    print(f"code = {code}")
    print(f"phase_deg = {phase:g}")
    print(f"record_cycles = {bits.size}")
    results = [("", inband.band_spectrum(bits, tone, coeffs.FS, TARGET, BAND)),
               ("model_", inband.band_spectrum(model_bits[record], tone, coeffs.FS, TARGET, BAND)),
               ("ideal_", inband.band_spectrum(ideal_bits[record], tone, coeffs.FS, TARGET, BAND))]
    for prefix, result in results:
        print(f"{prefix}sndr_db = {result.sndr_db:.2f}")
    print(f"model_difference_db = {results[1][1].sndr_db - results[0][1].sndr_db:.2f}")
    print(f"tone_level_db = {measure.level_error_db(results[0][1].tone, amplitude):.3f}")
    print(f"model_tone_level_db = {measure.level_error_db(results[1][1].tone, amplitude):.3f}")
    for prefix, result in results:
        if math.isfinite(result.notch_hz):
            print(f"{prefix}notch_pct = {100 * (result.notch_hz - TARGET) / TARGET:.4f}")
        else:
            print(f"{prefix}notch_pct: not resolved, the noise within twice the band has no minimum")
    print(f"harmonic_dbc = {results[0][1].harmonic_dbc:.2f}")
    print(f"model_harmonic_dbc = {results[1][1].harmonic_dbc:.2f}")
    print(f"max_run = {measure.longest_run(bits)}")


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


def modulator_figures(times, bit, clock, node_one, node_two, supply, vdd):
    """Figures of one modulator run over its last RECORD cycles."""
    rising = edges(times, clock, vdd / 2, rising=True)
    if rising.size < RECORD + 1:
        raise BenchError(f"only {rising.size} clock edges were seen")
    instants = rising[-RECORD:] - 0.1e-9
    bits = measure.sample_bits(times, bit, instants, vdd / 2, 0.3 * vdd)
    amplitude = measure.hann_tone(bits, round(coeffs.TONE / coeffs.FS * RECORD))
    expected = abs(coeffs.signal_transfer(coeffs.TONE)) * TEST_AMPLITUDE / coeffs.FULL_SCALE
    error = measure.level_error_db(amplitude, expected)

    window = times >= instants[0]
    span = times[window]
    def average(values):
        return np.trapezoid(values[window], span) / (span[-1] - span[0])
    power = -vdd * average(supply)
    common_errors = [abs(average((p + n) / 2) - vdd / 2) for p, n in (node_one, node_two)]

    # loop delay to the flop output; the DAC drivers add a little more
    toggles = edges(times, bit, vdd / 2, rising=None)
    toggles = toggles[toggles > instants[0]]
    if toggles.size == 0:
        raise BenchError("the bit never toggles")
    previous = rising[np.searchsorted(rising, toggles) - 1]
    delay = np.mean(toggles - previous) / PERIOD

    return [
        ("tone_amplitude", amplitude),
        ("tone_error_db", abs(error)),
        ("tone_signed_db", error),
        ("max_run", measure.longest_run(bits)),
        ("power_mw", power * 1e3),
        ("cm_error_mv", common_errors[0] * 1e3),
        ("cm_error_mv", common_errors[1] * 1e3),
        ("loop_delay_t", delay),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridbp.bench")
    parser.add_argument("bench", choices=("notch", "ring", "noise", "modulator", "model", "spectrum"))
    parser.add_argument("--cycles", type=int, default=2248, help="spectrum: clock cycles simulated")
    parser.add_argument("--settle", type=int, default=200, help="spectrum: cycles left out at the start")
    parser.add_argument("--tone", type=float, default=50.146484375e6, help="spectrum: input tone, Hz")
    parser.add_argument("--phase", type=float, default=0.0,
                        help="spectrum: input tone's phase at time zero, degrees")
    parser.add_argument("--records", default="",
                        help="spectrum: output folder of an earlier run whose transistor bits are judged again")
    args = parser.parse_args(argv)
    try:
        environment = Environment()
        if args.bench == "spectrum":
            spectrum(environment, args.cycles, args.settle, args.tone, args.phase, args.records or None)
        else:
            {"notch": notch, "ring": ring, "noise": noise, "modulator": modulator,
             "model": model_bench}[args.bench](environment)
    except (BenchError, model.ModelError, NetlistError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
