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


def intersymbol(args):
    # wrdata repeats the time column before each of the six vectors
    data = read_columns(args.file, 12)[:, [0, 1, 3, 5, 7, 9, 11]]
    times, bit, clock = data[:, 0], data[:, 1], data[:, 2]
    threshold = args.vdd / 2
    for positive, negative in ((3, 4), (5, 6)):
        current = (data[:, positive] - data[:, negative]) / 2
        share, full = measure.intersymbol(times, bit, clock, current, args.period, threshold, args.start)
        print(f"isi_pct = {100 * share:.4f}")
        print(f"dac_ua = {1e6 * abs(full):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridbp.post")
    commands = parser.add_subparsers(dest="command", required=True)

    im3 = commands.add_parser("im3", help="two-tone IM3 from time and differential output")
    im3.add_argument("--f1", type=float, required=True)
    im3.add_argument("--f2", type=float, required=True)
    im3.add_argument("file")
    im3.set_defaults(run=intermodulation)

    isi = commands.add_parser("isi", help="DAC intersymbol interference from a random bit stream")
    isi.add_argument("--period", type=float, default=5e-9)
    isi.add_argument("--start", type=float, default=400e-9, help="time from which periods are used, s")
    isi.add_argument("--vdd", type=float, required=True)
    isi.add_argument("file")
    isi.set_defaults(run=intersymbol)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
