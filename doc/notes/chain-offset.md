# Offset of gm_sum with the comparator

## Design

benches/chain_offset.sp holds gm_sum, the StrongARM, the SR latch and the kit flop wired as in the modulator, with the clock buffered as there. V1 and V2 sit at vdd/2 and take the same differential input, each side through 1 kohm, which is about the impedance of the 3 pF node capacitance at fs/4. The direct path's bit comes from a kit inverter, so b is a full CMOS level as the flop gives it.

The deck first measures the gain from the shared input to the comparator input (both pairs, about 4.4) from the settled summer output at +10 mV and -10 mV. It then finds the trip point by a binary search over plus and minus 50 mV, once with the bit high after a high decision and once with the bit low after a low decision, as the loop holds them. The direct path adds -p1 units for a high bit and +p1 units for a low one, so the mean of the two trip points leaves it out. offset_mv is that mean times the measured gain, so it is referred to the comparator input. The deck also prints the gain (gain_vv) and the step of the direct path at the comparator input (direct_mv). A trip point outside the search range for either bit prints no figure.

tests/test_decks.py runs the deck on stand-in cells (tests/cases/ideal_gm_sum.spice with the stand-in comparator): a known offset of either sign and twice that offset, other gains and direct weights, the comparator's own offset added, offsets outside the range for one bit or both, a dead summer and an inverted or silent comparator.

## Failure

With the first gm_sum, `signoff sim signoff/ridbp.toml chain_offset --corner tt` gave a sigma of 9.38 mV over the 30 samples of the row (seeds 1 to 30, schematic), against the 8 mV limit of the row. The comparator alone gives 2.45 mV in the offset row.

## Cause

The chain is gm_sum's output offset plus the comparator's own. The DC operating point of the same circuit at the same 30 seeds gives gm_sum's output offset alone a sigma of 8.09 mV, and the rest of each sample (chain less gm_sum) has a sigma of 2.59 mV. The same operating point of gm_sum alone over 80 seeds gives 6.44 mV, so the seeds of the row draw a spread about a quarter above that of the larger sample, and the earlier 20-sample figure of 5.6 mV lies below both.

Making one group four times larger in area at a time, in that operating point at the 30 seeds of the row, lowers gm_sum's 8.09 mV to 5.01 mV for the input pairs and to 7.25 mV for the load resistors, and leaves it at 8.28 mV for the tails. The pairs set most of the spread and the loads a part.

## Fix

The load resistors are now res_high_po W = 4 um, L = 51.7 um instead of W = 2 um, L = 25.3 um, four times the area at the same resistance. The gain, the direct step and the output common mode stay where they were, and the input capacitance does not change:

| corner | gain from V1, V/V | direct step, mV | output common mode, V | input capacitance, fF | settling after the direct step, ns |
|---|---|---|---|---|---|
| tt | 2.203 (2.207 before) | -105.9 (-106.1) | 1.203 (1.202) | 55.8 (55.8) | 1.34 (1.16) |
| ss_cold | 2.376 (2.375) | -108.3 (-108.3) | 1.104 (1.104) | 57.9 (57.9) | 1.60 (1.37) |
| ff_hot | 2.052 (2.061) | -103.1 (-103.5) | 1.308 (1.305) | 55.2 (55.3) | 1.08 (0.95) |

These figures come from benches/sum_char.sp on the schematic. The wider loads add poly capacitance at the comparator input, and settling after the direct step is still within the 2 ns before the next sampling edge.

With the wider loads the row gives a sigma of 8.62 mV over its 30 samples at tt, with a mean of -1.46 mV (`signoff sim signoff/ridbp.toml chain_offset --corner tt`, seeds 1 to 30, schematic). Over the samples the gain from the shared input runs from 4.39 to 4.51 V/V and the direct step from -104.6 to -101.5 mV. The row is still missed by 0.62 mV and stays unmet on the schematic.

## Attempts

Each attempt below was checked with benches/sum_char.sp (gain, input capacitance) and with the DC operating point of the chain circuit at the 30 seeds of the row (gm_sum's output offset sigma), all on the schematic.

| attempt | input capacitance at ss_cold, fF | gm_sum offset sigma, mV | outcome |
|---|---|---|---|
| first gm_sum | 57.9 | 8.09 | |
| loads four times the area | 57.9 | 7.25 | kept |
| pair L = 1 um instead of 0.5 um | 96.6 | 5.86 | over the 60 fF limit |
| pair and loads, each four times the area | not measured | 4.10 | far over the 60 fF limit |
| cascode (lvt 20/0.15) on each pair drain | 60.7 | | input capacitance unchanged at tt (55.9 fF), so the Miller part is small and a cascode frees no area |
| pair 22/0.85 instead of 34/0.5 | 58.0 | | 10% more area for the same capacitance, gain down to 2.12 at ss_cold before the degeneration is retrimmed |
| tails at twice the area (L = 5.66 um) | 58.5 | 7.33 with the wider loads | mirror ratio moved with the length, 16 uA more supply current |
| pair body tied to its source in an isolated p-well | 44.4 without the well junction, 58.4 with it and 1.5 times the pair area | 8.10, not examined further | the kit's p-well to deep n-well diode stalled the transient of sum_char.sp (time step too small), and the chain deck ran seven times slower and found no trip point, so it was not pursued |

The input pairs set the remaining spread. Their gate area is held by the 60 fF input capacitance limit, which is mostly gate-source capacitance, so a cascode does not help, and a larger pair needs more input capacitance than the limit allows.
