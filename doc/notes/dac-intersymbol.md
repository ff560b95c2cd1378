# Intersymbol interference of the DAC

## Failure

The modulator's in-band floor on transistors lay about 10 dB above the ideal loop's. A DAC driven by a random bit stream from the kit flop, with its outputs held at vdd/2 (benches/dac_isi.sp), showed that a period in which the bit changed carried 0.98% of the full DAC current more, in the differential output, than a period in which it did not (tt, the DAC as first drawn). A term that follows b[k] b[k-1] is not a linear function of the bit stream, so the loop does not shape it, and it enters at V1 beside the input.

## Cause

The switch drivers took b directly on one side and through an inverter inside the DAC on the other. One switch gate therefore moved a gate delay after the other, on both edges of b, and the make-before-break pull-downs let that skew through as a short period with both switches on after a rising edge and a longer one after a falling edge. The two edges then left unequal charge, and the difference followed the number of edges, not their direction.

## Fix

The top level retimes the SR latch's two outputs in two kit flops of the same kind, and the DAC takes b and its complement from them, each through the same driver. Both switch gates now see the same delay on both edges. benches/dac_isi.sp gives -0.28%, -0.24% and -0.32% at tt, ss_cold and ff_hot with the fix (the V1 pair; the V2 pair agrees within 0.003%), and the project row dac_isi holds it within 0.5% at every corner. What remains comes from the difference between the flop's rising and falling clock-to-output delays.
