"""The kit's standard cells with the junction areas that the project's own devices carry."""

import argparse
import pathlib
import re
import sys

# Source and drain reach 0.29 um beyond the gate, as xschem writes them for the project's own
# devices. Widths are in microns, since the kit's models set scale=1u.
DIFFUSION = 0.29

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


class KitCellError(ValueError):
    """A kit cell that is missing or holds a line that is not read."""


def number(text):
    """Value of a SPICE number with its scale factor."""
    found = NUMBER.fullmatch(text)
    if not found or found.group(2).lower() not in SCALES:
        raise KitCellError(f"{text!r} is no number")
    return float(found.group(1)) * SCALES[found.group(2).lower()]


def cell_lines(text, name):
    """Lines of one subcircuit from .subckt to .ends, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    heading = re.compile(rf"\.subckt\s+{re.escape(name)}\s", re.I)
    starts = [index for index, line in enumerate(lines) if heading.match(line + " ")]
    if len(starts) != 1:
        raise KitCellError(f"{name}: {len(starts)} subcircuits of that name")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[index], re.I):
            return lines[starts[0]:index + 1]
        if re.match(r"\.subckt\s", lines[index], re.I):
            break
    raise KitCellError(f"{name}: no .ends")


def with_junctions(line):
    """A transistor line with ad, as, pd and ps for one finger of its width."""
    fields = line.split()
    if len(fields) < 8 or not fields[0].lower().startswith("x") or any("=" in field for field in fields[:6]):
        raise KitCellError(f"not a transistor: {line}")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or key.lower() not in ("w", "l") or key.lower() in parameters:
            raise KitCellError(f"unexpected {field!r} in: {line}")
        parameters[key.lower()] = number(value)
    if "w" not in parameters or "l" not in parameters:
        raise KitCellError(f"no width and length in: {line}")
    width = parameters["w"]
    if not width > 0:
        raise KitCellError(f"no positive width in: {line}")
    area = f"{width * DIFFUSION:.6g}"
    perimeter = f"{2 * (width + DIFFUSION):.6g}"
    return f"{line} ad={area} as={area} pd={perimeter} ps={perimeter}"


def convert(text, name):
    """The subcircuit `name` of a kit library, each transistor given its junction areas."""
    lines = cell_lines(text, name)
    body = [line if not line or line.startswith("*") else with_junctions(line) for line in lines[1:-1]]
    return "\n".join([f"* {name} from the kit's library, junction areas added by ridbp.kit_cells", lines[0], *body, lines[-1]]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridbp.kit_cells")
    parser.add_argument("library", type=pathlib.Path, help="the kit's SPICE library of the cells")
    parser.add_argument("cell")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        text = convert(args.library.read_text(), args.cell)
        args.output.write_text(text)
    except (KitCellError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
