# DAC switch drivers

## Failure

The first DAC drove its current switches from two limited-swing inverters, one fed from b through a pass gate and one from b through an inverter, with a strong pull-up and a weak pull-down so that the gate voltages would cross high. The two paths did not track: on one edge of b both switches were off together for tens of picoseconds. The common source node of the switch pair then fell, the tail cascode left saturation, and the output current took 0.4 to 0.6 ns to come within 2% of its final value. Resizing the pass gate or the inverters moved the fault from one edge to the other without removing it.

## Cause

Make-before-break was left to the relative delay of two different gate types, which changes with the edge rate of b and with the corner.

## Fix

Each driver's pull-down is now a series pair. The lower device is gated by the other driver's output, so a switch gate can fall only after the opposite gate has risen above about one threshold. The switches therefore never turn off together, whatever the skew between b and its complement. The pull-ups still go to the vh rail (about 1.38 V at tt), which keeps the on switch saturated with its source near 0.4 V. The pull-downs go to vss, because with a raised low rail the gated pull-down was too weak and settling took 0.4 ns or more.

With a kit flop driving b, the output current settles to 2% within 0.35 to 0.37 ns of b crossing vdd/2 at tt (benches/dac_char.sp). About 0.22 ns of that is a fixed delay common to both edges.

The vh rail was later found to droop with the transition density, and a shunt follower now holds it near 1.35 V (design note Supply of the DAC's switch drivers).
