"""Runner of the real-number SystemVerilog model of the loop."""

import math
import subprocess
from pathlib import Path

import numpy as np

from ridbp import coeffs

BINARY = Path(__file__).resolve().parent.parent / "build" / "model" / "ridbp_model"

PARAMETERS = (
    "fs", "substeps", "forward_rate", "return_rate", "loss1", "loss2", "input_rate", "qenh_rate", "qenh_limit",
    "in_c3", "in_c5", "res_c3", "res_c5", "res_p3", "res_p5", "curve_limit", "dac1", "dac2", "dac_delay",
    "dac_tau", "bit_delay", "sum1", "sum2", "sum_tau", "direct", "offset", "hysteresis",
    "resolve_1mv", "regeneration_tau", "latch_window", "noise_density",
)


class ModelError(RuntimeError):
    """A model run that failed or left no usable record."""


def ideal_parameters(delay=0.58):
    """The mapped loop with ideal blocks, in the model's SI units."""
    mapping = coeffs.map_loop(delay)
    unit = coeffs.UNIT_VOLTS
    period = coeffs.T
    resonance = 2 * math.pi * coeffs.FS / 4
    return {
        "fs": coeffs.FS, "substeps": 64,
        "forward_rate": resonance, "return_rate": resonance, "loss1": 0.0, "loss2": 0.0,
        "input_rate": coeffs.INPUT_UNITS * unit / (coeffs.FULL_SCALE * period),
        "qenh_rate": 0.0, "qenh_limit": 1.0,
        "in_c3": 0.0, "in_c5": 0.0, "res_c3": 0.0, "res_c5": 0.0, "res_p3": 0.0, "res_p5": 0.0, "curve_limit": 1.0,
        "dac1": mapping.k1 * unit / period, "dac2": mapping.k2 * unit / period,
        "dac_delay": 0.0, "dac_tau": 0.0, "bit_delay": delay * period,
        "sum1": coeffs.COMPARATOR_UNIT / unit, "sum2": coeffs.COMPARATOR_UNIT / unit, "sum_tau": 0.0,
        "direct": mapping.direct * coeffs.COMPARATOR_UNIT,
        "offset": 0.0, "hysteresis": 0.0, "resolve_1mv": 0.0, "regeneration_tau": 0.0,
        "latch_window": period / 2, "noise_density": 0.0,
    }


def write_parameters(path, values):
    """One `name = value` line a parameter, as given, so that the model judges the file."""
    lines = []
    for name, value in values.items():
        text = repr(float(value)) if isinstance(value, float) else str(value)
        lines.append(f"{name} = {text}\n")
    Path(path).write_text("".join(lines))


def run(parameters, folder, tone, amplitude, cycles, seed=1, phase=0.0):
    """Bits, V1, V2 and y at each rising edge of a model run, as numpy arrays."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "model.params"
    record = folder / "model.out"
    write_parameters(parameter_file, parameters)
    record.unlink(missing_ok=True)

    if not BINARY.is_file():
        raise ModelError(f"no model binary at {BINARY}, run make model")
    command = [str(BINARY), "+verilator+quiet", f"+params={parameter_file}", f"+out={record}",
               f"+cycles={cycles}", f"+tone={float(tone)!r}", f"+amplitude={float(amplitude)!r}",
               f"+phase={float(phase)!r}", f"+seed={seed}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        message = result.stderr.strip() or result.stdout.strip() or f"exit status {result.returncode}"
        raise ModelError(message)

    try:
        table = np.loadtxt(record, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"unreadable model record {record}: {error}") from None
    if table.shape != (cycles, 4) or not np.all(np.isfinite(table)):
        raise ModelError(f"model record {record} holds {table.shape[0]} rows of {cycles} "
                         "or a value that is not finite")
    bits = table[:, 0]
    if not np.all(np.abs(bits) == 1):
        raise ModelError(f"model record {record} holds a bit other than +1 or -1")
    return bits, table[:, 1], table[:, 2], table[:, 3]
