"""DAC charge error at the loop's own bit pattern: the command bench dac_error and its measurement."""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from ridbp import coeffs, inband
from ridbp.decks import BAND, PERIOD, TARGET, TEST_AMPLITUDE, BenchError, Environment, edges, read_vectors
from ridbp.measure import MeasureError, _array

TONE = 50.146484375e6
SETTLE = 256
RECORD = 2048

# the fit removes every linear term of the bit over MEMORY periods and every transition term over
# TRANSITIONS periods
MEMORY = 8
TRANSITIONS = 7

CLOCK_START = 5e-9
# the flop inputs change where the SR latch's outputs do, after the rising clock edge
LATCH_DELAY = 0.5e-9
DATA_EDGE = 100e-12

# Steps of up to 40 ps keep a corner within about 10 minutes. On a DAC whose vh droops they put the
# residue 0.065% rms of 1.40% from that of steps of 10 ps, where steps of 20 ps come within 0.009%.
STEP = 40e-12

VECTORS = ["v(clockflop)", "v(bit)", "i(vp1)-i(vn1)", "i(vp2)-i(vn2)", "v(xdut.vh)"]


@dataclass
class ChargeError:
    power_db: float
    rms: float
    full: float


def pattern(count=SETTLE + RECORD, tone=TONE):
    """Bits of the ideal loop at -6 dBFS on a tone in the band, as the spectrum bench drives it."""
    amplitude = abs(coeffs.signal_transfer(tone)) * TEST_AMPLITUDE / coeffs.FULL_SCALE
    return inband.ideal_loop(amplitude, tone, count, coeffs.FS)


def band_power(values, sample_rate, centre, band):
    """Power of a record in a band, from a Hann-windowed DFT.

    The density is normalised as in the spectrum bench's band_spectrum, so that white noise of
    variance s^2 reads s^2 times the band's share of the spectrum, 2 band / sample_rate. Each bin
    counts by the share of its width that lies in the band, so the band is exactly `band` wide at
    any record length.
    """
    values = _array(values, "values", 256)
    count = values.size
    resolution = sample_rate / count
    if band < 8 * resolution:
        raise MeasureError(f"a band of {band:.3g} Hz holds fewer than 8 bins of {resolution:.3g} Hz")
    window = inband.hann(count)
    density = np.abs(np.fft.rfft(values * window)) ** 2 / (count * np.sum(window ** 2))
    share = inband.band_share(np.arange(density.size) * resolution, resolution, centre, band)
    return float(2 * np.sum(share * density))


def history(bits):
    """Regressors of each period from the seventh on: a constant, b[k] .. b[k-7] and t[k] .. t[k-6]."""
    changed = np.concatenate([[0.0], (bits[1:] != bits[:-1]).astype(float)])
    start = MEMORY - 1
    rows = bits.size - start
    columns = [np.ones(rows)]
    columns += [bits[start - lag:start - lag + rows] for lag in range(MEMORY)]
    columns += [changed[start - lag:start - lag + rows] for lag in range(TRANSITIONS)]
    return np.column_stack(columns)


def charge_error(charges, bits, sample_rate=coeffs.FS, centre=TARGET, band=BAND):
    """In-band power of the charge per period that no linear or transition term of the bit explains.

    charges[k] is the charge delivered in the period in which bits[k] is applied. The first
    MEMORY - 1 periods give only history. What is left after the least-squares fit is divided by
    the charge that a steady bit value delivers in a period (the sum of the linear coefficients,
    the DAC current times T), so that it stands on the scale of the +-1 bitstream.
    """
    charges = _array(charges, "charges", 256)
    bits = _array(bits, "bits", 256)
    if charges.size != bits.size:
        raise MeasureError("charges and bits differ in length")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise MeasureError("bits must be +1 or -1")
    if np.all(bits == bits[0]):
        raise MeasureError("the bit never changes")

    basis = history(bits)
    measured = charges[MEMORY - 1:]
    coefficients, *_ = np.linalg.lstsq(basis, measured, rcond=None)
    full = float(np.sum(coefficients[1:1 + MEMORY]))
    if not abs(full) > 0:
        raise MeasureError("the charge does not follow the bit")
    # a charge that mostly comes a period late or early means that periods and bits are misaligned
    if not coefficients[1] / full > 0.5:
        raise MeasureError(f"the bit's own period carries {100 * coefficients[1] / full:.0f}% of its charge, "
                           "so periods and bits are misaligned")

    residue = (measured - basis @ coefficients) / full
    power = band_power(residue, sample_rate, centre, band)
    power_db = 10 * math.log10(power) if power > 0 else -math.inf
    return ChargeError(power_db, float(np.sqrt(np.mean(residue ** 2))), full)


def period_charges(times, clock, bit, currents, threshold, period=PERIOD):
    """Charge of each current over each period of the flop clock, and the bit applied in it.

    A period runs from one rising edge of the flop clock to the next, on a grid of one period fitted
    to all edges, and its bit is read half a period after its edge. Charges come from the trapezoid
    rule on the simulator's own time points.
    """
    times = _array(times, "times")
    clock = _array(clock, "clock")
    bit = _array(bit, "bit")
    currents = [_array(current, "current") for current in currents]
    if any(data.size != times.size for data in (clock, bit, *currents)):
        raise MeasureError("times and waveforms differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise")

    rising = edges(times, clock, threshold, rising=True)
    if rising.size < 2 or np.any(np.abs(np.diff(rising) - period) > 0.05 * period):
        raise MeasureError("the flop clock does not run at one period")
    grid = np.mean(rising - period * np.arange(rising.size)) + period * np.arange(rising.size + 1)
    if np.max(np.abs(grid[:-1] - rising)) > 0.05 * period:
        raise MeasureError("the flop clock's edges wander from one period")
    bounds = grid[grid <= times[-1]]
    if bounds.size < 2:
        raise MeasureError("the flop clock has no whole period")
    rising = bounds[:-1]

    levels = np.interp(rising + period / 2, times, bit)
    if np.any(np.abs(levels - threshold) < 0.6 * threshold):
        raise MeasureError("the bit has no valid level in some period")
    bits = np.where(levels > threshold, 1.0, -1.0)

    charges = []
    for current in currents:
        steps = np.diff(times) * (current[1:] + current[:-1]) / 2
        total = np.interp(bounds, times, np.concatenate([[0.0], np.cumsum(steps)]))
        charges.append(np.diff(total))
    return rising, bits, charges


def judge(times, clock, bit, pairs, supply, vdd, applied, settle=SETTLE):
    """Figures of a record: the error of each output pair, the DAC currents and the movement of vh.

    pairs holds the differential current of each output pair, and applied the bits that the flop
    inputs carried, from the first period on.
    """
    rising, bits, charges = period_charges(times, clock, bit, [pair / 2 for pair in pairs], vdd / 2)
    if rising.size < applied.size:
        raise MeasureError(f"only {rising.size} whole periods of {applied.size} were recorded")
    rising, bits = rising[:applied.size], bits[:applied.size]
    if settle < MEMORY - 1 or applied.size - settle < RECORD:
        raise MeasureError(f"{applied.size} periods leave too short a record after {settle} of settling")
    if not np.array_equal(bits, applied):
        first = int(np.argmax(bits != applied))
        raise MeasureError(f"the retimed bit differs from the applied pattern in period {first}")

    start = settle - (MEMORY - 1)
    lines = [f"record_periods = {applied.size - settle}"]
    for charge in charges:
        found = charge_error(charge[start:applied.size], bits[start:])
        lines += [f"error_db = {found.power_db:.2f}",
                  f"residue_rms_pct = {100 * found.rms:.4f}",
                  f"dac_ua = {1e6 * abs(found.full) / PERIOD:.3f}"]

    window = (times >= rising[settle]) & (times <= rising[-1] + PERIOD)
    span, level = times[window], supply[window]
    mean = np.trapezoid(level, span) / (span[-1] - span[0])
    movement = math.sqrt(np.trapezoid((level - mean) ** 2, span) / (span[-1] - span[0]))
    lines += [f"vh_mean = {mean:.4f}", f"vh_rms_mv = {1e3 * movement:.3f}"]
    return lines


def data_source(name, bits, vdd):
    """A flop input from a PWL source through 1 kohm, moving LATCH_DELAY after each rising clock edge."""
    levels = np.where(bits > 0, vdd, 0.0)
    points = [f"0 {levels[0]:g}"]
    for index in np.flatnonzero(levels[1:] != levels[:-1]) + 1:
        change = CLOCK_START + index * PERIOD + LATCH_DELAY
        points.append(f"{change:.6g} {levels[index - 1]:g} {change + DATA_EDGE:.6g} {levels[index]:g}")
    rows = [f"v{name}source {name}source 0 pwl({points[0]}"]
    rows += [f"+ {point}" for point in points[1:]]
    rows[-1] += ")"
    rows.append(f"r{name} {name}source {name} 1k")
    return "\n".join(rows)


def deck(bits, vdd):
    """The DAC driven from the two retiming flops with the given bits, its outputs held at vdd/2."""
    stop = CLOCK_START + (bits.size + 1) * PERIOD
    return "\n".join([
        # supply and bias feed as in the intersymbol bench
        "vdd vdd 0 {vdd}",
        "vbg bgp 0 0.8",
        "xrbg bgp bgm 0 sky130_fd_pr__res_high_po_0p35 l=79.5 mult=1",
        "vbgs bgm 0 0",
        "fib vdd ibias vbgs 1",
        "fibsum vdd ibiassum vbgs 1",

        # clock and retiming on the falling edge, as in the top level
        f"vclock clocksource 0 pulse(0 {{vdd}} {CLOCK_START} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
        "rclock clocksource clk 50",
        "cclock clk 0 50f",
        "xclockinverter clk 0 0 vdd vdd clockflop sky130_fd_sc_hd__clkinv_1",
        data_source("held", bits, vdd),
        data_source("heldb", -bits, vdd),
        "xflop clockflop held 0 0 vdd vdd bit sky130_fd_sc_hd__dfxtp_1",
        "xflopb clockflop heldb 0 0 vdd vdd bitb sky130_fd_sc_hd__dfxtp_1",

        # outputs held at vdd/2, and gm_sum's direct path loading the bit with its inputs behind the
        # node's resistance and capacitance, as in the intersymbol bench
        "xdut bit bitb outp1 outn1 outp2 outn2 ibias vdd 0 dac",
        "vsumin sumsource 0 {vdd/2}",
        "rsumin sumsource sumin 1k",
        "csumin sumin 0 2p",
        "xsum sumin sumin sumin sumin bit yp yn ibiassum vdd 0 gm_sum",
        "vmid mid 0 {vdd/2}",
        "vp1 outp1 mid 0",
        "vn1 outn1 mid 0",
        "vp2 outp2 mid 0",
        "vn2 outn2 mid 0",

        ".control",
        "save v(clockflop) v(bit) i(vp1) i(vn1) i(vp2) i(vn2) v(xdut.vh)",
        f"tran 10p {stop:.6g} 0 {STEP:g}",
        "wrdata dac_error.dat " + " ".join(VECTORS),
        ".endc",
    ])


def read_record(path, vdd):
    """Figures of a record that the bench wrote, judged against the pattern that it applies."""
    times, (clock, bit, one, two, supply) = read_vectors(pathlib.Path(path), len(VECTORS))
    return judge(times, clock, bit, (one, two), supply, vdd, pattern())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridbp.dac_error")
    parser.add_argument("--record", default="", help="judge a record written earlier instead of simulating")
    parser.add_argument("--vdd", type=float, default=0.0, help="supply of that record, V")
    args = parser.parse_args(argv)
    try:
        if args.record:
            if not args.vdd > 0:
                raise BenchError("a record needs its supply, --vdd")
            path = args.record
        else:
            environment = Environment()
            folder = environment.simulate("dac_error", deck(pattern(), environment.vdd))
            path = folder / "dac_error.dat"
            args.vdd = environment.vdd
        for line in read_record(path, args.vdd):
            print(line)
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
