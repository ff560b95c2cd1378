# Summing gain read across a flip of the bit

## Failure

With larger input pairs in gm_sum, benches/sum_char.sp gave a gain from V1 of 7.83 V/V at ss_cold for one size and -2.98 V/V for another, where the other corners gave about 2.2 V/V. Its settling, input capacitance and direct step were normal in the same runs.

## Cause

The gains came from a DC sweep of the differential input over -10 mV and +10 mV. The bit that drives the direct path comes from a kit flop toggled through an inverter, which has no settled state at DC, so its output can land at either rail at each point of the sweep. In the failing runs the bit went from 0 V at the first point to vdd at the second, and the 108 mV direct step was read as part of a 20 mV input step, which adds or takes away 5.4 V/V.

## Fix

The gains now come from a small-signal AC analysis at 1 kHz about one operating point, driven from each input pair's differential source in turn, so the bit cannot change between the two readings. At the first cut's sizes this reads the same gain as the DC sweep within 0.1%.
