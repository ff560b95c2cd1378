# Decision polarity at the top level

## Failure

The first modulator run at the typical corner fell into a limit cycle of about nine clock periods (bit pattern 11111000011110000). Both resonator nodes swung to 1.1 V differential, and the tone error read 9.8 dB.

## Cause

A single bit pulse through the loop filter with the comparator removed gave +532 mV at the comparator input two samples later and -498 mV four samples later, the prototype's +1 and -1 at 264 mV a unit, so the filter, DAC and summer polarities were right. The StrongARM pulls decisionn low when yp is above yn, and the SR latch is set by a low s, but the top level had wired s to decisionp. The bit was therefore inverted, and the loop ran with positive feedback.

## Fix

The top level wires s to decisionn, so the bit is high when yp is above yn. The next run at the typical corner gave a tone error of 0.1 dB and a longest run of 7.
