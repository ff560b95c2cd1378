# Range of the coarse trim sweep

## Failure

With the operating point restored at ss_cold, the notch and ring benches stopped in the trim search at ss_cold and at ff_hot with "the peak lies at the edge of the sweep". The coarse sweep runs the loop filter at codes 0, 64, 128, 192 and 255 from 30 MHz to 75 MHz.

## Cause

The tuning bank spans a capacitance ratio of about 2.04 from code 0 to code 255, as the architecture plan asks (0.70 to 1.45 of nominal), and the resonance at a fixed code moves by -13% at ss_cold and +20% at ff_hot against the typical corner. The end codes therefore resonate outside the sweep:

| corner | code 0 | code 255 | code chosen |
|---|---|---|---|
| tt | 67.7 MHz | 33.1 MHz | 84 |
| ss_cold | 58.6 MHz | below 30 MHz | 35 |
| ff_hot | above 75 MHz | 42.0 MHz | 167 |

No 30 to 75 MHz window holds both end codes at all three corners with this bank.

## Fix

The coarse sweep must cover 20 MHz to 100 MHz (8001 points keep its resolution). With that range the trim search finds its code at all three corners, and the fine sweep around it is unchanged.

## Second failure

With the fixed MIM capacitors cut from 28 to 23 um for the drawn wiring, the schematic (which has no wiring capacitance) put code 0 above 100 MHz at ff_hot (`make spectrum CORNER=ff_hot` on the schematic stopped in the coarse sweep, while code 255 resonated at 49.76 MHz). The coarse sweep now runs from 20 MHz to 200 MHz, which holds every end code at every corner on both the schematic and the extraction.
