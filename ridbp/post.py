"""Figures from files that benches write with wrdata, printed as signoff reads them."""

import argparse
import sys

import numpy as np

from ridbp import measure


def read_columns(path, columns):
    """Columns of a wrdata file; a missing, empty or ragged file fails."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != columns:
        raise measure.MeasureError(f"{path}: expected {columns} columns, found {data.shape[1] if data.size else 0}")
    return data


def intermodulation(args):
    data = read_columns(args.file, 2)
    lower, upper = measure.intermodulation(data[:, 0], data[:, 1], args.f1, args.f2)
    print(f"im3_dbc = {lower:.2f}")
    print(f"im3_dbc = {upper:.2f}")


def margin(args):
    for path in args.files:
        data = read_columns(path, 3)
        ratio = data[:, 1] + 1j * data[:, 2]
        print(f"pm_deg = {measure.phase_margin(data[:, 0], ratio):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridbp.post")
    commands = parser.add_subparsers(dest="command", required=True)

    im3 = commands.add_parser("im3", help="two-tone IM3 from time and differential output")
    im3.add_argument("--f1", type=float, required=True)
    im3.add_argument("--f2", type=float, required=True)
    im3.add_argument("file")
    im3.set_defaults(run=intermodulation)

    pm = commands.add_parser("pm", help="phase margin from frequency and complex return ratio")
    pm.add_argument("files", nargs="+")
    pm.set_defaults(run=margin)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
