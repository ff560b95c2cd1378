"""The datasheet of ridbp, built from the last sign-off runs and the real-number model."""

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ridbp import bench, characterise, coeffs, inband, measure, model

ROOT = Path(__file__).resolve().parents[1]
TARGET = coeffs.FS / 4
BAND = bench.BAND
DELAY = 0.58
SPECTRUM_TONE = 50.146484375e6
RECORD = bench.MODEL_CYCLES
SETTLE = bench.MODEL_SETTLE
LEVELS = (*range(-60, -10, 5), -10, -8, -6, -5, -4, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2, 3)
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")

# figures that hold the model against the transistors
COMPARED = ("modulator.agreement_db",)

# the modulator bench's tone, at which the tone and run rows are judged
TEST_TONE = f"{20 * math.log10(bench.TEST_AMPLITUDE / coeffs.FULL_SCALE):.0f} dBFS at {coeffs.TONE / 1e6:.6f} MHz"

LABELS = {
    "notch": "notch offset from fs/4",
    "im3": "gm_in IM3 at 100 mV peak differential per tone",
    "im3_stretch": "gm_in IM3 at 100 mV peak differential per tone",
    "cmfb_pm": "CMFB phase margin, V1 and V2 loops",
    "cm_error": "output common mode from vdd/2, V1 and V2",
    "resolve": "comparator resolves 1 mV, +1 and -1 mV",
    "offset": "comparator offset sigma, untrimmed",
    "ring": "ring decay with zero input",
    "tone_tt": f"tone of {TEST_TONE} from its signal-transfer value, 512-cycle Hann DFT, typical",
    "runs_tt": f"longest run of equal bits with a tone of {TEST_TONE}, typical",
    "tone": f"tone of {TEST_TONE} from its signal-transfer value, 512-cycle Hann DFT",
    "runs": f"longest run of equal bits with a tone of {TEST_TONE}",
    "power": "power at 1.8 V and 27 C",
    "sndr": "SNDR in the 1 MHz band at -6 dBFS, worst of five tones",
    "sndr_stretch": "SNDR in the 1 MHz band at -6 dBFS, worst of five tones",
    "agreement": "model against transistors, in-band tone amplitude",
    "noise": "input-referred noise at 50 MHz, estimate from .noise",
    "compress": "gm_res compression at 200 mV peak differential",
    "notch_swing": "frequency of least in-band noise at -6 dBFS, from fs/4",
    "dac_isi": "DAC intersymbol interference, each output pair",
    "ring_mismatch": "ring decay with zero input, mismatch samples",
    "chain_offset": "gm_sum with the comparator, offset sigma at the comparator input",
}

PORTS = [
    ("vdd, vss", "supply", "1.71 to 1.89 V"),
    ("inp, inn", "input", "IF input, common mode 0.9 V, full scale 200 mV peak differential"),
    ("clk", "input", "200 MHz CMOS clock, 50% duty"),
    ("iref", "input", "20 uA reference current, a fixed voltage across res_high_po in the receiver"),
    ("tune0 to tune7", "static input", "resonator tuning code, chosen by the trim search at the operating temperature "
     "and supply, chosen again when the temperature moves, and written after power-up from all ones"),
    ("qen0 to qen3", "static input", f"Q-enhancement code, {bench.QEN_CODE} at every corner"),
    ("bit", "output", "retimed bitstream, valid after the falling clock edge, into the modulator bench's load of 5 fF, "
     "with a larger load buffered next to the macro"),
]

CONDITIONS = [
    ("supply, vdd", "1.71 to 1.89 V", "1.8 V typical"),
    ("temperature", "-40 to 85 C", "27 C typical"),
    ("clock, clk", "200 MHz", "CMOS levels, 50% duty"),
    ("reference current, iref", "20 uA", "follows res_high_po, so that full scale tracks the degeneration"),
    ("input common mode", "0.9 V", "through a 100 ohm differential source in the benches"),
    ("full scale", "200 mV peak differential", "0 dBFS, a sine of amplitude 1 in the +1 and -1 bitstream"),
    ("tuning code, tune", "static", "chosen by the trim search at the operating temperature and supply, and again "
     "when the temperature moves"),
    ("Q-enhancement code, qen", "static", f"{bench.QEN_CODE} at every corner"),
]


class DatasheetError(RuntimeError):
    """An input that is missing or cannot be read."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    corners: list = None
    samples: int = 0
    own: bool = False
    about: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def label(self):
        return LABELS.get(self.name, re.sub(r"\s*\([^)]*\)$", "", self.about) or self.name)

    def limit(self):
        if self.low is not None and self.high is not None:
            text = f"{formatted(self.low)} to {formatted(self.high)}"
        elif self.low is not None:
            text = f"{formatted(self.low)} at least"
        elif self.high is not None:
            text = f"{formatted(self.high)} at most"
        else:
            text = "none"
        notes = ["stretch"] * self.stretch + ["project's own"] * self.own
        return text + (f" ({', '.join(notes)})" if notes else "")

    def meets(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@dataclass
class Config:
    corners: dict
    rows: dict
    benches: dict
    drawn: set


@dataclass
class Value:
    value: float
    where: str
    netlist: str


@dataclass
class Run:
    folder: Path
    report: dict
    values: dict = field(default_factory=dict)

    @property
    def verdict(self):
        return self.report["verdict"]


def formatted(value):
    text = f"{value:.4g}"
    return f"{value:.3e}" if "e" in text else text


# configurations

def load_config(path):
    """Corners, rows, benches and drawn cells of a signoff configuration with its includes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    try:
        text = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    config = Config({}, {}, {}, set())
    includes = text.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        inner = load_config(ROOT / name)
        config.corners |= inner.corners
        config.rows |= inner.rows
        config.benches |= inner.benches
        config.drawn |= inner.drawn

    for entry in text.get("corner", []):
        config.corners[entry["name"]] = entry
    locked = path.name.endswith(".limits.toml")
    for entry in text.get("spec", []):
        config.rows[entry["name"]] = Row(
            entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"), entry.get("max"),
            entry.get("stretch", False), entry.get("corners"), entry.get("samples", 0), not locked,
            entry.get("about", ""))
    for entry in text.get("bench", []):
        config.benches[entry["name"]] = entry
    library = text.get("library", {})
    if library.get("layout"):
        config.drawn |= set(library.get("cells", []))
    config.drawn |= {entry["name"] for entry in text.get("cell", []) if entry.get("layout")}
    return config


def bench_cells(config, name):
    """Cells that a bench holds: its cell list, or the subcircuits that its deck calls."""
    entry = config.benches.get(name)
    if entry is None:
        raise DatasheetError(f"the configuration has no bench {name}")
    if "cell" in entry:
        cells = entry["cell"]
        return {cells} if isinstance(cells, str) else set(cells)
    deck = ROOT / entry.get("deck", "")
    if not deck.is_file():
        raise DatasheetError(f"bench {name} has no deck {deck}")
    called = set()
    for line in deck.read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0].lower().startswith("x"):
            called.add(words[-1])
    return called


def source(config, row, netlist=None):
    """Where a row's figure comes from: the model, the schematic, or an extracted drawn cell."""
    if row.bench == "model":
        return "model"
    if netlist is not None and netlist not in NETLISTS:
        raise DatasheetError(f"row {row.name}: unknown netlist {netlist!r}")
    drawn = sorted(bench_cells(config, row.bench) & config.drawn)
    if netlist == "layout" or drawn:
        transistors = "extracted " + (", ".join(drawn) or "layout")
    else:
        transistors = "schematic"
    return f"model against {transistors}" if row.figure in COMPARED else transistors


# sign-off runs

def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no sign-off report {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) or "checks" not in report:
        raise DatasheetError(f"{path} holds no verdict and checks")
    return report


def read_values(path, config):
    """Values of each row at each corner, from a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")

    found = {}
    for line_number, fields in enumerate(lines[1:], 2):
        place = f"{path}, line {line_number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{place}: {len(fields)} fields where {len(HEADER)} are expected")
        name, where, text, unit, netlist = fields
        row = config.rows.get(name)
        if row is None:
            raise DatasheetError(f"{place}: no row {name!r} in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: {text!r} is not finite")
        corner = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
        if corner not in config.corners:
            raise DatasheetError(f"{place}: row {name} at an unknown corner {where!r}")
        if unit != row.unit:
            raise DatasheetError(f"{place}: row {name} in {unit!r} where its unit is {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: unknown netlist {netlist!r}")
        found.setdefault(name, {}).setdefault(corner, []).append(Value(value, where, netlist))
    return found


def read_run(folder, config):
    folder = Path(folder)
    return Run(folder, read_report(folder), read_values(folder / "spec" / "values.csv", config))


def changed_inputs(report):
    """Input files of a run, as its report lists them, and those that differ in the tree now."""
    inputs = report.get("inputs", {})
    changed = []
    for name, digest in sorted(inputs.items()):
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return inputs, changed


def inputs_sentence(report):
    inputs, changed = changed_inputs(report)
    if not inputs:
        return "Its report lists no input files, so the tree that built this datasheet was not compared with the run."
    if not changed:
        return f"The {len(inputs)} input files that its report lists are unchanged in the tree that built this datasheet."
    shown = ", ".join(changed[:8]) + (f" and {len(changed) - 8} more" if len(changed) > 8 else "")
    return (f"{len(changed)} of the {len(inputs)} input files that its report lists differ in the tree that built "
            f"this datasheet: {shown}.")


def run_label(report, given):
    """The commit of a run, and how the datasheet knows it."""
    if report.get("commit"):
        return str(report["commit"]), "as the sign-off report records"
    if not given:
        raise DatasheetError("the sign-off report records no commit, and no --run label was given")
    return given, "the commit given to make datasheet as RUN, by default the one checked out when it was built"


# tables

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def row_corners(config, row):
    if row.corners:
        return row.corners
    return [next(iter(config.corners))] if row.samples else list(config.corners)


def corner_cell(row, values):
    """Text of a row's values at one corner, with a word for a missed limit."""
    numbers = [item.value for item in values]
    statistic = re.search(r", (\S+) of (\d+) samples$", values[0].where)
    if all(re.search(r" sample \d+$", item.where) for item in values) and len(values) > 1:
        text = f"{formatted(min(numbers))} to {formatted(max(numbers))} ({len(values)} samples)"
    elif statistic:
        text = ", ".join(formatted(value) for value in numbers) + f" ({statistic.group(1)} of {statistic.group(2)} samples)"
    elif len(values) > 2:
        text = f"{formatted(min(numbers))} to {formatted(max(numbers))} ({len(values)} values)"
    else:
        text = ", ".join(formatted(value) for value in numbers)
    return text + (", missed" if not all(row.meets(value) for value in numbers) else "")


def results_table(config, values):
    """The results at every corner, one line a row, with the source of each figure."""
    corners = list(config.corners)
    lines = []
    for row in config.rows.values():
        found = values.get(row.name, {})
        netlists = {item.netlist for items in found.values() for item in items}
        if len(netlists) > 1:
            raise DatasheetError(f"row {row.name} holds values of {', '.join(sorted(netlists))} netlists")
        cells = []
        for corner in corners:
            if corner in found:
                cells.append(corner_cell(row, found[corner]))
            elif corner in row_corners(config, row):
                cells.append("not measured")
            else:
                cells.append("")
        unit = row.unit or "count"
        lines.append([row.label, row.limit(), *cells, unit, source(config, row, next(iter(netlists), None))])
    return table(["row", "limit", *corners, "unit", "source"], lines)


def unmet(config, values, report):
    """Sentences that name every row missed or not measured."""
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    sentences = []
    for row in config.rows.values():
        found = values.get(row.name, {})
        item = items.get(row.name, {})
        pending = " It stands on the pending list." if "pending" in item else ""
        if not found:
            reason = f", and sign-off gives the reason \"{item['text']}\"" if item.get("text") else ""
            sentences.append(f"The row {row.label} ({row.name}) was not measured{reason}.{pending}")
            continue
        missed = [corner for corner, at_corner in found.items() if not all(row.meets(value.value) for value in at_corner)]
        if missed:
            kind = "stretch row" if row.stretch else "row"
            tail = ", and gates nothing" if row.stretch else ""
            sentences.append(f"The {kind} {row.label} ({row.name}) is missed at {spoken(missed)}{tail}.{pending}")
    return sentences


def spoken(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def corner_table(config):
    lines = []
    for name, entry in config.corners.items():
        passives = ", ".join(f"{part} {entry[part]}" for part in ("res", "cap") if part in entry) or "typical"
        lines.append([name, entry.get("process", ""), f"{entry['vdd']:g} V", f"{entry['temp']:g} C", passives])
    return table(["corner", "process", "vdd", "temperature", "resistors and capacitors"], lines)


# model runs

def read_parameters(path):
    """Model parameters from one `name = value` a line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no model parameters {path}")
    reader = getattr(model, "read_parameters", None)
    if reader is not None:
        try:
            return reader(path)
        except (OSError, ValueError, model.ModelError) as error:
            raise DatasheetError(f"{path}: {error}") from None
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise DatasheetError(f"{path}, line {line_number}: not name = value")
        name, text = found.groups()
        try:
            value = int(text) if re.fullmatch(r"[+-]?\d+", text) else float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {line_number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {line_number}: {text!r} is not finite")
        values[name] = value
    if not values:
        raise DatasheetError(f"{path} holds no parameter")
    return values


def amplitude(level):
    return coeffs.FULL_SCALE * 10 ** (level / 20)


def model_sweep(parameters, work, workers=2):
    """SNDR against input level at each corner, and the tt record at -6 dBFS."""
    jobs = [(corner, level) for corner in parameters for level in LEVELS]

    def one(job):
        corner, level = job
        folder = Path(work) / corner / f"level_{level:+g}"
        try:
            bits, *_ = model.run(parameters[corner], folder, SPECTRUM_TONE, amplitude(level), RECORD + SETTLE, seed=1)
        except model.ModelError as error:
            raise DatasheetError(f"model at {corner}, {level:g} dBFS: {error}") from None
        bits = bits[SETTLE:]
        return bits, inband.hann_sndr(bits, SPECTRUM_TONE, coeffs.FS, TARGET, BAND).sndr_db

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    sweep = {corner: [] for corner in parameters}
    records = {}
    for (corner, level), (bits, sndr) in zip(jobs, results):
        sweep[corner].append(sndr)
        if level == -6:
            records[corner] = bits
    return sweep, records


def model_summary(parameters):
    """Resonance, Q and loop delay that the model takes at each corner."""
    lines = []
    for corner, values in parameters.items():
        try:
            frequency, quality = characterise.resonance(values)
            delay = (values["bit_delay"] + values["dac_delay"]) / coeffs.T
        except (KeyError, ValueError, ZeroDivisionError) as error:
            raise DatasheetError(f"model parameters at {corner}: {error!r}") from None
        lines.append([corner, f"{frequency / 1e6:.3f}", f"{quality:.1f}", f"{delay:.3f}",
                      f"{values.get('noise_density', 0.0) * 1e9:.1f}"])
    return table(["corner", "resonance, MHz", "Q", "loop delay, T", "input noise, nV/rtHz"], lines)


# trim sweeps and the long record

def trim_sweeps(folder):
    """Resonance and Q at each code of a notch bench's coarse and fine sweeps."""
    folder = Path(folder)
    found = {}
    for kind in ("coarse", "fine"):
        files = sorted(folder.glob(f"trim_{kind}_*.dat"))
        if not files:
            raise DatasheetError(f"no trim_{kind}_CODE.dat in {folder}")
        for path in files:
            code = re.fullmatch(rf"trim_{kind}_(\d+)\.dat", path.name)
            if not code:
                raise DatasheetError(f"{path}: no code in the name")
            try:
                data = np.loadtxt(path, ndmin=2)
                if data.ndim != 2 or data.shape[1] != 3:
                    raise measure.MeasureError("expected frequency, real and imaginary columns")
                resonance = measure.resonance(data[:, 0], data[:, 1] + 1j * data[:, 2])
            except (ValueError, measure.MeasureError) as error:
                raise DatasheetError(f"{path}: {error}") from None
            found.setdefault(kind, {})[int(code.group(1))] = resonance
    return found


@dataclass
class LongRun:
    bench: str
    corner: str
    phase: float
    bits: np.ndarray
    source: str


@dataclass
class LongRecords:
    table: dict
    runs: list

    def at(self, corner, phase):
        found = [run for run in self.runs if run.corner == corner and run.phase == phase]
        return found[0] if found else None

    @property
    def benches(self):
        """The benches of the records, grouped by what they simulate."""
        groups = {}
        for run in self.runs:
            names = groups.setdefault(run.source, [])
            if run.bench not in names:
                names.append(run.bench)
        return ", ".join(f"{spoken(names)} ({words})" for words, names in groups.items())


def long_records(folder, config):
    """The transistor long records of `make spectrum`, a run a bench and corner, or None where it left no folder.

    The figures of each run come from inband.summary, sorted by phase at each corner, and every
    run's bits are read against the phase and tone that its log and header name.
    """
    folder = Path(folder)
    if not folder.exists():
        return None
    try:
        found = inband.summary(folder)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    unknown = sorted(set(found) - set(config.corners))
    if unknown:
        raise DatasheetError(f"the spectrum benches in {folder} ran at unknown corners {', '.join(unknown)}")
    table = {corner: found[corner] for corner in config.corners if corner in found}

    runs = []
    for corner, rows in table.items():
        for row in rows:
            bench = row["bench"]
            words = with_others(source(config, Row(bench, f"{bench}.sndr_db")))
            place = folder / "spec" / bench / corner
            try:
                figures = inband.log_figures(place / "command.log", ("phase_deg", "record_cycles"))
                count = figures["record_cycles"]
                if not count.is_integer():
                    raise measure.MeasureError(f"{place / 'command.log'} prints record_cycles = {count:g}")
                bits = inband.read_record(place / "spectrum_bits.txt", int(count), figures["phase_deg"],
                                          SPECTRUM_TONE)
            except measure.MeasureError as error:
                raise DatasheetError(str(error)) from None
            runs.append(LongRun(bench, corner, figures["phase_deg"], bits, words))
    return LongRecords(table, runs)


def curve_run(records):
    """The transistor record that the spectrum curve draws: tt at an input phase of 0 degrees."""
    return records.at("tt", 0.0) if records is not None else None


# curves

def density_dbfs(bits, bandwidth):
    """One-sided power density of a record, Hann window, in dBFS within `bandwidth`.

    A full-scale sine in the bitstream has a power of 0.5, so a coherent tone reads its level
    where `bandwidth` is the window's noise bandwidth of this record.
    """
    count = bits.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft((bits - bits.mean()) * window)
    density = 2 * np.abs(spectrum) ** 2 / (coeffs.FS * np.sum(window ** 2))
    frequencies = np.arange(spectrum.size) * coeffs.FS / count
    return frequencies, 10 * np.log10(np.maximum(density * bandwidth / 0.5, 1e-30))


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot

    matplotlib.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return matplotlib.pyplot


def save(figure, path):
    # no software or date in the metadata, so that the same inputs give the same bytes
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(figure)


def spectrum_curve(path, record, transistors):
    plt = pyplot()
    bandwidth = 1.5 * coeffs.FS / RECORD
    figure, (near, whole) = plt.subplots(1, 2, figsize=(6.4, 4.0), gridspec_kw={"width_ratios": [3, 2]})
    frequencies, level = density_dbfs(record, bandwidth)
    for axes, (low, high) in ((near, (45e6, 55e6)), (whole, (0, coeffs.FS / 2))):
        keep = (frequencies >= low) & (frequencies <= high)
        axes.plot(frequencies[keep] / 1e6, level[keep], lw=0.4, color="tab:blue", label=f"model, {RECORD} cycles")
        if transistors is not None:
            other, other_level = density_dbfs(transistors.bits, bandwidth)
            keep = (other >= low) & (other <= high)
            axes.plot(other[keep] / 1e6, other_level[keep], lw=0.8, color="tab:red",
                      label=f"transistors, {transistors.bench} at {transistors.phase:g} deg, "
                            f"{transistors.bits.size} bits")
        axes.axvspan((TARGET - BAND / 2) / 1e6, (TARGET + BAND / 2) / 1e6, color="0.85", zorder=0)
        axes.set_xlim(low / 1e6, high / 1e6)
        axes.set_ylim(-140, 0)
        axes.set_xlabel("frequency, MHz")
    near.set_ylabel(f"dBFS in {bandwidth / 1e3:.2f} kHz")
    near.legend(loc="lower left")
    whole.set_title("0 to fs/2")
    near.set_title("around fs/4, band shaded")
    figure.tight_layout()
    save(figure, path)


def level_curve(path, sweep):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, sndr in sweep.items():
        axes.plot(LEVELS, sndr, marker=".", lw=1, label=corner)
        peak = int(np.argmax(sndr))
        axes.plot(LEVELS[peak], sndr[peak], marker="o", mfc="none", color="k")
    axes.plot([-6], [46], marker="x", color="k", ls="none", label="46 dB at -6 dBFS")
    axes.set_xlabel("input level, dBFS (0 dBFS = 200 mV peak differential)")
    axes.set_ylabel("SNDR in the 1 MHz band, dB")
    axes.legend(loc="upper left")
    figure.tight_layout()
    save(figure, path)


def transfer_curves(frequencies):
    """NTF of the mapped loop at several real delays, and the STF, in dB."""
    mapping = coeffs.map_loop(DELAY)
    z = np.exp(2j * np.pi * frequencies / coeffs.FS)
    noise = {}
    for delay in (DELAY, 0.52, 0.70):
        poles = coeffs.noise_transfer_poles(mapping, delay)
        noise[delay] = 20 * np.log10(np.abs(z * (z * z + 1) / np.polyval(np.poly(poles), z)) + 1e-12)
    signal = 20 * np.log10(np.abs([coeffs.signal_transfer(frequency, mapping) for frequency in frequencies]))
    return noise, signal


def transfer_curve(path):
    plt = pyplot()
    step = coeffs.FS / 2 / 4000
    frequencies = (np.arange(4000) + 0.5) * step
    noise, signal = transfer_curves(frequencies)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for delay, values in noise.items():
        style = "-" if delay == DELAY else ":"
        axes.plot(frequencies / 1e6, values, ls=style, lw=1, label=f"NTF, real delay {delay:.2f} T")
    axes.plot(frequencies / 1e6, signal, lw=1, color="k", label="STF")
    axes.axvspan((TARGET - BAND / 2) / 1e6, (TARGET + BAND / 2) / 1e6, color="tab:orange", alpha=0.4,
                 label="1 MHz band")
    axes.set_xlim(0, coeffs.FS / 2 / 1e6)
    axes.set_ylim(-80, 20)
    axes.set_xlabel("frequency, MHz")
    axes.set_ylabel("magnitude, dB")
    axes.legend(loc="lower left")
    figure.tight_layout()
    save(figure, path)


def notch_curve(path, sweeps):
    plt = pyplot()
    figure, (whole, fine) = plt.subplots(1, 2, figsize=(6.4, 4.0))
    for corner, found in sweeps.items():
        every = found["coarse"] | found["fine"]
        codes = sorted(every)
        line, = whole.plot(codes, [every[code][0] / 1e6 for code in codes], marker=".", lw=1, label=corner)
        chosen = measure.nearest_code({code: value[0] for code, value in found["fine"].items()}, TARGET)
        codes = sorted(found["fine"])
        errors = [100 * (found["fine"][code][0] - TARGET) / TARGET for code in codes]
        fine.plot([code - chosen for code in codes], errors, marker=".", lw=1, color=line.get_color(),
                  label=f"{corner}, code {chosen}")
    for axes, centre, spread in ((whole, TARGET / 1e6, 0.005 * TARGET / 1e6), (fine, 0.0, 0.5)):
        axes.axhline(centre, color="k", lw=0.8)
        for sign in (-1, 1):
            axes.axhline(centre + sign * spread, color="k", lw=0.8, ls="--")
    whole.set_xlabel("tuning code")
    whole.set_ylabel("resonance, MHz")
    whole.set_title("fs/4 and 0.5% marked")
    whole.legend(loc="upper right")
    fine.set_xlabel("code from the chosen code")
    fine.set_ylabel("resonance from fs/4, %")
    fine.set_ylim(-1.5, 1.5)
    fine.set_title("fine sweep, limits of 0.5%")
    fine.legend(loc="upper right")
    figure.tight_layout()
    save(figure, path)


# the document

def design_text(mapping, values, radius):
    unit_current = values["dac_v1_ua"] / mapping.k1
    return [
        "## Design",
        "",
        "### Loop",
        "",
        "The loop filter comes from the discrete prototype H(z) = 1/(z^2 + 1), whose noise transfer function "
        "1 + z^-2 has its zeros at z = +j and -j, that is at fs/4. Impulse-invariant mapping with NRZ feedback "
        "turns it into a gm-C resonator (Sobot, Design Methodology for Continuous-Time Bandpass Sigma-Delta "
        "Modulators, sections 3.1.2 and 3.2.1). The input transconductor drives resonator node V1, the DAC "
        "drives V1 and V2 with weights k1 and k2, and the comparator decides on the sum of V1 and V2 with a "
        "direct path from the retimed bit.",
        "",
        "### Blocks",
        "",
        f"The input transconductor gm_in ({values['gm_in_us']:.0f} uS) is a source-degenerated, fully "
        "differential pair with split tails, res_high_po between the sources and cascoded PMOS loads. The "
        f"resonator holds two gm_res transconductors (gf and gr, {values['gf_us']:.0f} uS each) between nodes "
        f"of {values['node_cap_pf']:.1f} pF differential, an 8-bit MIM tuning bank on each node, and a "
        "Q-enhancement pair degenerated with res_high_po. The NRZ current-steering DAC takes the bit and its "
        "complement from two retiming flops, so both edges leave the same charge. gm_sum adds V1 and V2 into "
        f"poly loads ({values['sum_gain']:.1f} V/V) with the direct path. The comparator is a StrongARM latch on "
        "the rising clock edge, an SR latch and the kit flop sky130_fd_sc_hd__dfxtp_1 on the falling edge. The "
        "bias block mirrors IREF to every block. Each resonator node has one common-mode loop, the CMFB of "
        "gm_in on V1 and the cmfb cell on V2. The resonator is drawn and extracted, and the other blocks are "
        "schematics.",
        "",
        "### Fractional-delay bandpass architecture",
        "",
        "The bit reaches the DAC half a period after the sampling edge, plus the flop's clock-to-output delay "
        "and the driver delay. No delay line pads this to a whole period. The continuous-time impulse response "
        "is shifted by the real loop delay instead, and the DAC weights are computed for it (Sobot, section 3.5). "
        "A delayed NRZ pulse leaves a residue at the first sample that no second-order filter can cancel, and "
        "a direct path from the retimed bit into the comparator input cancels it, so the sampled loop equals "
        f"the prototype at every sample. At the design delay of {DELAY:.2f} T the weights are "
        f"k1 = {mapping.k1:+.3f} ({values['dac_v1_ua']:.1f} uA), k2 = {mapping.k2:+.3f} "
        f"({abs(values['dac_v2_ua']):.1f} uA) and {mapping.direct:+.4f} for the direct path "
        f"({abs(values['direct_mv']):.0f} mV at the comparator), in units of C V_u / T = {unit_current:.1f} uA. "
        f"For any real delay from 0.52 T to 0.70 T these weights keep the poles of the noise transfer function "
        f"within radius {radius:.2f}.",
        "",
    ]


CHANGES = [
    "## Changes from the SiGe design",
    "",
    "The architecture was first built in 0.5 um SiGe at 3.3 V, with multi-tanh transconductors, ECL logic "
    "and a common mode of 2.4 V (Sobot, Design Methodology for Continuous-Time Bandpass Sigma-Delta "
    "Modulators, chapters 5 and 6). ridbp carries it to 1.8 V CMOS with four changes.",
    "",
    "The multi-tanh doublet becomes a source-degenerated, fully differential MOS transconductor with "
    "continuous-time CMFB. The doublet widens the linear range by offsetting two bipolar pairs of unequal "
    "emitter area (section 5.3), which rests on the exponential law of the bipolar transistor. In MOS the "
    "degeneration resistor sets the linearity instead. The resistor is res_high_po, and the tail currents "
    "come from IREF, which follows the same resistor, so the ratio of signal to tail current and with it "
    "IM3 stay nearly fixed over the corners. The loads are cascoded PMOS current sources, whose common "
    "mode a continuous-time loop must hold, and that loop puts no clocked element on the resonator nodes.",
    "",
    "The ECL comparator becomes a StrongARM latch with an SR latch and a flop retiming on the opposite clock "
    "edge. The ECL latch and slave (section 5.4) draw their tail currents all the time, while the StrongARM "
    "draws current only while it regenerates. Its outputs reset every half period, so the SR latch holds the "
    "decision, and the flop hands the DAC a full level at the falling edge whatever the regeneration time. A "
    "slow decision then only adds quantisation error, and the loop delay is fixed near half a period.",
    "",
    "The ECL delay line is dropped, because its delay now lives in the coefficients. The SiGe design placed a "
    "programmable delay line in the feedback to set the loop delay (sections 5.1 and 5.5). Here the mapping "
    "takes the real delay of the retiming flop and DAC drivers, and the direct path cancels the residue that "
    "it leaves, so nothing but the retiming stands between the comparator and the DAC.",
    "",
    "The common mode drops from 2.4 V to about 0.9 V. The resonator nodes sit at vdd/2 and the input common "
    "mode is 0.9 V. At ss_cold (1.71 V, -40 C) a pair's gate-source voltage and its tail must fit under the "
    "common mode, which split tails with the degeneration resistor between the sources allow, and the "
    "cascoded PMOS loads take the rest of the supply above the nodes.",
    "",
]


def build(options):
    config = load_config(options.config)
    resonator_config = load_config(options.resonator_config)
    spectrum_config = load_config(options.spectrum_config)
    corners = list(config.corners)

    ridbp = read_run(options.signoff, config)
    resonator = read_run(options.resonator, resonator_config)
    label, known = run_label(ridbp.report, options.run)
    parameters = {corner: read_parameters(Path(options.signoff) / "spec" / "model" / corner / "model_parameters.txt")
                  for corner in corners}
    sweeps = {corner: trim_sweeps(Path(options.signoff) / "spec" / "notch" / corner) for corner in corners}
    records = long_records(options.spectrum, spectrum_config)
    notch = config.rows.get("notch")
    if notch is None:
        raise DatasheetError(f"{options.config} has no notch row")
    results = results_table(config, ridbp.values)
    drawn = resonator_section(resonator_config, resonator, label)

    doc = Path(options.doc)
    doc.mkdir(parents=True, exist_ok=True)
    sweep, model_records = model_sweep(parameters, options.work)
    spectrum_curve(doc / "spectrum.png", model_records[corners[0]], curve_run(records))
    level_curve(doc / "sndr-level.png", sweep)
    transfer_curve(doc / "ntf-stf.png")
    notch_curve(doc / "notch-code.png", sweeps)

    mapping = coeffs.map_loop(DELAY)
    values = coeffs.circuit_values(mapping)
    radius = max(max(abs(coeffs.noise_transfer_poles(mapping, delay))) for delay in np.linspace(0.52, 0.70, 19))

    lines = [
        "# ridbp datasheet",
        "",
        f"Generated by `make datasheet` (ridbp/datasheet.py) from the sign-off runs of signoff/ridbp.toml and "
        f"signoff/resonator.toml on commit {label} ({known}), the real-number model at the parameters that the "
        "first run wrote, and the long records of `make spectrum` where they are present. Do not edit it by hand.",
        "",
        "ridbp is a second-order continuous-time bandpass sigma-delta modulator for the IF strip of a SKY130 "
        "receiver. It samples at 200 MHz, places its noise notch at fs/4 = 50 MHz and turns the band from "
        "49.5 to 50.5 MHz into a one-bit stream. The specification asks for 46 dB SNDR in that band at -6 dBFS, "
        "with full scale at 200 mV peak differential.",
        "",
        *design_text(mapping, values, radius),
        "## Ports",
        "",
        *table(["port", "direction", "description"], PORTS),
        "",
        "The tuning code must be written after the supply has settled, starting from all ones. A bank node "
        "behind a switch that is off while the supply rises is carried up with the resonator node and leaks "
        "back only over milliseconds, and until then the notch sits about 1% high (design note Tuning bank "
        "nodes behind off switches).",
        "",
        "The trim search picks the code whose loop-filter resonance lies nearest fs/4. Nothing in the macro "
        "tracks temperature, so at a held code the notch follows the temperature, and one code does not hold it "
        "within 0.5% of fs/4 over -40 to 85 C.",
        "",
        "Inside the macro bit also drives one of the DAC's two switch drivers and the direct path of gm_sum, "
        "while its complement drives only the other driver. A load on bit delays one driver against the other, "
        "so the equal charge of both edges and the delay window of 0.52 to 0.70 T hold only for a light load "
        "such as the 5 fF of the modulator bench.",
        "",
        "## Operating conditions",
        "",
        *table(["quantity", "value", "note"], CONDITIONS),
        "",
        "The results below are taken at these corners:",
        "",
        *corner_table(config),
        "",
        "## Results",
        "",
        "Each row is the specification's, or the project's own where marked. The source column says whether a "
        "figure comes from the real-number model, from schematics alone, or from a bench that simulates the "
        "drawn resonator's extraction with the other blocks as schematics.",
        "",
        *results,
        "",
        f"The tone and run rows are judged with a tone of {TEST_TONE}, and the run limit holds at that level. "
        "At and below about -40 dBFS the loop can settle to a constant bit (section Curves).",
        "",
        f"From `signoff run signoff/ridbp.toml` on commit {label} ({known}), which ended SIGNOFF {ridbp.verdict}. "
        + inputs_sentence(ridbp.report),
        "",
        *[sentence + "\n" for sentence in unmet(config, ridbp.values, ridbp.report)],
        *drawn,
        *noise_section(ridbp.values),
        *model_section(parameters, sweep, label),
        *CHANGES,
        *curves_section(label, records, source(config, notch)),
    ]
    text = "\n".join(lines).rstrip() + "\n"
    (doc / "datasheet.md").write_text(re.sub(r"\n{3,}", "\n\n", text))


def resonator_section(config, run, label):
    checks = run.report.get("checks", {})
    rows = []
    for name, words in (("drc", "DRC"), ("lvs", "LVS against the schematic")):
        if name not in checks:
            raise DatasheetError(f"{run.folder / 'report.json'} holds no {name} check")
        items = checks[name].get("items", [])
        text = "; ".join(item.get("text", "") for item in items) or "no item"
        rows.append([words, checks[name].get("status", "none"), text])
    figures = run.report.get("figures", {})
    for name, words, unit in (("resonator.area_um2", "area", "um2"), ("resonator.wiring_fF", "wiring capacitance", "fF")):
        if name in figures:
            rows.append([words, "", f"{figures[name]:.0f} {unit}"])
    lines = ["### Drawn resonator", "",
             "The resonator alone, as drawn in Magic and extracted, judged by its own sign-off:", "",
             *table(["check", "status", "result"], rows), "",
             *results_table(config, run.values), "",
             f"From `signoff run signoff/resonator.toml` on commit {label}, which ended SIGNOFF {run.verdict}. "
             + inputs_sentence(run.report), ""]
    return lines + [sentence + "\n" for sentence in unmet(config, run.values, run.report)]


def noise_section(values):
    lines = ["### Input-referred noise", "",
             "The input-referred noise is an estimate from .noise, because ngspice has no periodic noise analysis "
             "and its devices are silent in transient. The noise bench takes the loop filter at the trimmed code "
             "with the bit held and the comparator as its load, at the resonance, so the noise of the clocked "
             "comparator, the DAC switching and the clock is not in it."]
    found = values.get("noise", {})
    if not found:
        return lines + ["", "The noise row was not measured in this run.", ""]
    signal = coeffs.FULL_SCALE / 2 / math.sqrt(2)
    rows = []
    for corner, items in found.items():
        density = items[0].value
        rows.append([corner, formatted(density), f"{20 * math.log10(signal / (density * 1e-9 * math.sqrt(BAND))):.1f}"])
    return lines + ["", *table(["corner", "density, nV/rtHz", "SNR at -6 dBFS in 1 MHz, dB"], rows), "",
                    "The SNR column is the -6 dBFS tone against this density over the band, and leaves out the "
                    "quantisation noise.", ""]


def model_section(parameters, sweep, label):
    rows = []
    for corner, sndr in sweep.items():
        peak = int(np.argmax(sndr))
        rows.append([corner, f"{sndr[LEVELS.index(-6)]:.1f}", f"{sndr[peak]:.1f}", f"{LEVELS[peak]:+g}"])
    return [
        "### Model",
        "",
        "The real-number model takes its parameters at each corner from the block runs that the model bench of "
        f"the sign-off run on commit {label} made. The loop delay is the bit's delay from the sampling edge plus the "
        "DAC's.",
        "",
        *model_summary(parameters),
        "",
        f"The table below gives the model's SNDR in the band for one tone at {SPECTRUM_TONE / 1e6:.9f} MHz, "
        f"{RECORD} cycles after {SETTLE} cycles of settling with a Hann window, from this datasheet's own model "
        "runs. The sndr row "
        "judges five tones across the band instead.",
        "",
        *table(["corner", "SNDR at -6 dBFS, dB", "peak SNDR, dB", "at, dBFS"], rows),
        "",
        "The peak marks the overload point, above which the SNDR falls.",
        "",
    ]


def with_others(words):
    return f"{words} with the other blocks as schematics" if words.startswith("extracted") else words


def idle_sndr(level):
    """SNDR of the ideal loop of H(z) at a low input level, on the tone and record of the level sweep."""
    drive = amplitude(level) / coeffs.FULL_SCALE * abs(coeffs.signal_transfer(SPECTRUM_TONE))
    bits = inband.ideal_loop(drive, SPECTRUM_TONE, RECORD, coeffs.FS)
    return inband.hann_sndr(bits, SPECTRUM_TONE, coeffs.FS, TARGET, BAND).sndr_db


def curves_section(label, records, notch_source):
    run = f"sign-off run on commit {label}"
    curve = curve_run(records)
    caption = f"Output spectrum at tt, model ({RECORD} cycles, {run})"
    if curve is not None:
        caption += (f" with the transistors of `make spectrum` over it ({curve.bench} at an input phase of "
                    f"{curve.phase:g} degrees, {curve.bits.size} bits, {curve.source}). Both read dBFS in the noise "
                    f"bandwidth of one bin of the model's record ({1.5 * coeffs.FS / RECORD / 1e3:.2f} kHz), so "
                    f"their floors compare, and the shorter record's tone reads "
                    f"{10 * math.log10(RECORD / curve.bits.size):.0f} dB low.")
    elif records is None:
        caption += (". No long record of `make spectrum` was present, so neither a transistor spectrum nor the "
                    "table of long records is given.")
    else:
        caption += (". The long records of `make spectrum` hold no run at tt with an input phase of 0 degrees, so no "
                    "transistor spectrum is drawn.")
    lines = ["## Curves", "", "![output spectrum](spectrum.png)", "", caption, ""]

    if records is not None:
        sizes = sorted({run.bits.size for run in records.runs})
        length = str(sizes[0]) if len(sizes) == 1 else f"{sizes[0]} to {sizes[-1]}"
        lines += [f"The long records of `make spectrum` come from the benches {records.benches}, one an input phase, "
                  f"each of {length} bits on the tone at {SPECTRUM_TONE / 1e6:.9f} MHz. The model without its input "
                  "noise and the ideal loop of H(z) run on the same tone, phase and record, as the spectrum benches "
                  "printed them, and the mean of a corner averages the noise powers of its records:", "",
                  *inband.summary_lines(records.table), ""]
        means = {corner: [inband.corner_means(rows)[name] for name in ("sndr_db", "model_sndr_db")]
                 for corner, rows in records.table.items()}
        spread = ", ".join(f"{model_db - transistors_db:+.2f} dB at {corner}"
                           for corner, (transistors_db, model_db) in means.items())
        low = [corner for corner, (transistors_db, _) in means.items() if transistors_db < 46]
        sentence = (f"Over the phases the model without its input noise reads {spread} against the transistors. "
                    "It runs without that noise because transistor transients carry no device noise. The sndr row "
                    "judges the model, as the specification asks, and this difference is how far that row can be "
                    "trusted.")
        if low:
            sentence += (f" The transistors' mean lies below the specification's 46 dB at {spoken(low)}, where the "
                         "row reads high.")
        lines += [sentence + " The runs that made these records are named in the README, section Long records.", ""]

    return lines + [
        "![SNDR against level](sndr-level.png)", "",
        f"SNDR against input level at each corner, model ({RECORD} cycles, one tone, {run}). Circles mark the peak "
        "and the cross the specification's 46 dB at -6 dBFS. At and below about -40 dBFS the loop can settle to a "
        "constant output bit, and the input tone is then lost. With zero input the output is a constant bit. Once "
        "the resonator's ring has decayed, a constant bit holds the comparator input at half a unit of its own "
        "sign, as the prototype's gain at DC is 1/2, and an input too small to swing the resonator past that "
        "half unit cannot leave this state. The ideal loop of H(z) gives a constant bit with zero input too, and "
        f"{idle_sndr(-45):.1f} dB at -45 dBFS on the same tone and record.", "",
        "![NTF and STF](ntf-stf.png)", "",
        f"NTF and STF computed from the coefficient mapping at the design delay of {DELAY:.2f} T, with the NTF that "
        "the same weights give at real delays of 0.52 T and 0.70 T, and the 1 MHz band marked.", "",
        "![resonance against tuning code](notch-code.png)", "",
        f"Resonance against tuning code at each corner from the notch bench's trim sweeps ({with_others(notch_source)}, "
        f"{run}), with fs/4 and the limits of 0.5% marked.", "",
        "![resonator layout](resonator-layout.png)", "",
        "The drawn resonator (layout), rendered by `make layout-png` from the GDS that `make core` draws.", "",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridbp.datasheet")
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/ridbp"), help="run folder of signoff/ridbp.toml")
    parser.add_argument("--resonator", default=str(ROOT / "build/signoff/resonator"),
                        help="run folder of signoff/resonator.toml")
    parser.add_argument("--spectrum", default=str(ROOT / "build/sweeps/spectrum"), help="run folder of make spectrum")
    parser.add_argument("--config", default=str(ROOT / "signoff/ridbp.toml"))
    parser.add_argument("--resonator-config", default=str(ROOT / "signoff/resonator.toml"))
    parser.add_argument("--spectrum-config", default=str(ROOT / "sweeps/spectrum.toml"))
    parser.add_argument("--run", help="commit of the runs, where their report records none")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of datasheet.md and its curves")
    parser.add_argument("--work", default=str(ROOT / "build/datasheet"), help="folder of the model runs")
    options = parser.parse_args(argv)
    try:
        build(options)
    except (DatasheetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
