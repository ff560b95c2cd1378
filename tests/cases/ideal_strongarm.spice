* The behaviour is set by global parameters, which the test defines before including this file.
* polarity is 1, or -1 for a comparator wired the wrong way round. offset is the trip point of
* v(inp) - v(inn) and hysteresis the trip point after a high decision less that after a low one,
* in V. delay_high and delay_low run from the clock edge to outn or outp crossing half supply, in s.
* kick is drawn from inp while the clock is high and supply from vdd, in A. Below an input common
* mode of least_common, in V, every decision is low.
.subckt strongarm inp inn clk outp outn vdd vss

* decision follows the input while the clock is high and holds while it is low
btrip trip vss v = {offset} + {hysteresis} * (v(last, vss) > 0.5 ? 0.5 : -0.5)
bheld vss held i = v(clk, vss) > v(vdd, vss) / 2 ? ({polarity} * v(inp, inn) > v(trip, vss) && v(inp, vss) + v(inn, vss) > 2 * {least_common} ? 1 : 0) - v(held, vss) : 0
cheld held vss 1p
rheld held vss 1g

* last decision follows while the clock is low
blast vss last i = v(clk, vss) < v(vdd, vss) / 2 ? v(held, vss) - v(last, vss) : 0
clast last vss 1p
rlast last vss 1g

* elapsed evaluation time, 1 V a nanosecond
bramp vss ramp i = v(clk, vss) > v(vdd, vss) / 2 ? 1m : -v(ramp, vss)
cramp ramp vss 1p

* the losing output falls linearly to cross half supply after its delay
boutn outn vss v = v(vdd, vss) * (1 - v(held, vss) * min(v(ramp, vss) * 1n / (2 * {delay_high}), 1))
boutp outp vss v = v(vdd, vss) * (1 - (1 - v(held, vss)) * min(v(ramp, vss) * 1n / (2 * {delay_low}), 1))

bkick inp vss i = v(clk, vss) > v(vdd, vss) / 2 ? {kick} : 0
bsupply vdd vss i = {supply}
.ends
