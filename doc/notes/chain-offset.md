# Offset of gm_sum with the comparator

## Design

benches/chain_offset.sp holds gm_sum, the StrongARM, the SR latch and the kit flop wired as in the modulator, with the clock buffered as there. V1 and V2 sit at vdd/2 and take the same differential input, each side through 1 kohm, which is about the impedance of the 3 pF node capacitance at fs/4. The direct path's bit comes from a kit inverter, so b is a full CMOS level as the flop gives it.

The deck's first operating point prints the comparator's input common mode, the mean of gm_sum's outputs, as input_cm_v. The deck then measures the gain from the shared input to the comparator input (both pairs, about 4.5) from the settled summer output at +10 mV and -10 mV. It then finds the trip point by a binary search over plus and minus 50 mV, once with the bit high after a high decision and once with the bit low after a low decision, as the loop holds them. The direct path adds -p1 units for a high bit and +p1 units for a low one, so the mean of the two trip points leaves it out. offset_mv is that mean times the measured gain, so it is referred to the comparator input. The deck also prints the gain (gain_vv) and the step of the direct path at the comparator input (direct_mv). A trip point outside the search range for either bit prints no figure.

tests/test_decks.py runs the deck on stand-in cells (tests/cases/ideal_gm_sum.spice with the stand-in comparator): a known offset of either sign and twice that offset, other gains and direct weights, the comparator's own offset added, offsets outside the range for one bit or both, a dead summer and an inverted or silent comparator.

## Failure

With the first gm_sum, `signoff sim signoff/ridbp.toml chain_offset --corner tt` gave a sigma of 9.38 mV over the 30 samples of the row (seeds 1 to 30, schematic), against the 8 mV limit of the row. The comparator alone gives 2.45 mV in the offset row.

## Cause

The chain is gm_sum's output offset plus the comparator's own. The DC operating point of the same circuit at the same 30 seeds gives gm_sum's output offset alone a sigma of 8.09 mV, and the rest of each sample (chain less gm_sum) has a sigma of 2.59 mV. The same operating point of gm_sum alone over 80 seeds gives 6.44 mV, so the seeds of the row draw a spread about a quarter above that of the larger sample, and the earlier 20-sample figure of 5.6 mV lies below both.

Making one group four times larger in area at a time, in that operating point at the 30 seeds of the row, lowers gm_sum's 8.09 mV to 5.01 mV for the input pairs and to 7.25 mV for the load resistors, and leaves it at 8.28 mV for the tails. The pairs set most of the spread and the loads a part.

## Fix

The fix came in two steps. The load resistors became res_high_po W = 4 um, L = 51.7 um instead of W = 2 um, L = 25.3 um, four times the area at the same resistance. That alone left the row at a sigma of 8.62 mV with a mean of -1.46 mV over its 30 samples at tt (`signoff sim signoff/ridbp.toml chain_offset --corner tt`, schematic), 0.62 mV over the limit.

The input pairs then became nfet_01v8_lvt W = 42 um, L = 1.1 um, nf = 8 instead of W = 34 um, L = 0.5 um, nf = 6, which is 2.7 times the gate area. The pair grows mostly in length, because its drain capacitance loads the comparator input and slows the settling after the direct step, which widening alone pushed to within 0.1 ns of its 2 ns at ss_cold. The longer pair has less gm, so the degeneration resistors were shortened from L = 4.15 um to 3.2 um. With one resistor the gain cannot return to its old value at every corner, since it now depends more on the pair's gm. It is held at ff_hot, where the comparator input scale of 240 mV per unit has the least margin, and rises by 1.5% at tt and 3.7% at ss_cold.

benches/sum_char.sp on the schematic gives the following, with the figures of the wider loads alone in parentheses. The input admittance is that of the V1 pair driven differentially at 50 MHz, at 10 mV and 200 mV peak differential.

| corner | gain from V1 and from V2, V/V | direct step, mV | output common mode, V | input capacitance, fF | input susceptance at 10 and 200 mV, uS | settling after the direct step, ns |
|---|---|---|---|---|---|---|
| tt | 2.237 (2.203) | -106.4 (-105.9) | 1.203 (1.203) | 128.5 (55.8) | 29.50, 29.78 (12.44, 12.50) | 1.53 (1.34) |
| ss_cold | 2.464 (2.376) | -108.7 (-108.3) | 1.103 (1.104) | 133.0 (57.9) | 29.45, 29.87 (12.45, 12.54) | 1.81 (1.60) |
| ff_hot | 2.055 (2.052) | -103.7 (-103.1) | 1.308 (1.308) | 126.5 (55.2) | 29.78, 29.98 (12.60, 12.64) | 1.25 (1.10) |

The input capacitance is that of v1p with v1n held, as before. The settling is the slower of the two edges and stays within the 2 ns before the next sampling edge at every corner. The supply current does not change (278 uA at tt).

The row now gives a sigma of 6.32 mV with a mean of -1.05 mV over its 30 samples at tt (`signoff sim signoff/ridbp.toml chain_offset --corner tt -j 2`, schematic), 1.68 mV under the limit. Over the samples the gain from the shared input runs from 4.47 to 4.59 V/V and the direct step from -101.2 to -98.1 mV. In the DC operating point of the chain circuit at the same seeds, gm_sum's output offset alone has a sigma of 4.86 mV and the rest of each sample 2.61 mV.

The first cut held the input capacitance under 60 fF, a limit the project set itself from the node capacitance and not one of the specification. It is replaced by what the added capacitance does to the resonator. The differential susceptance of each pair rises by about 17 uS, 3.6% of the node's 471 uS, and is fixed, so the trim absorbs it and the code falls by 10 to 12. It changes by 0.2 to 0.4 uS between 10 mV and 200 mV peak differential, under 0.1% of the node's susceptance, so the notch moves by less than 0.1% with the swing. The notch bench on the schematic (`signoff sim signoff/ridbp.toml notch --corner X --schematic`) gives the following, with the figures before the pair change in parentheses.

| corner | code | error, % | Q |
|---|---|---|---|
| tt | 148 (160) | -0.016 (0.047) | 213 (311) |
| ss_cold | 107 (117) | -0.100 (-0.055) | 256 (349) |
| ff_hot | not found (not found) | | 185 to 192 from code 128 to 255 (260 to 340) |

At ff_hot the notch bench stops in its coarse sweep before and after this change, because code 0 resonates above the sweep's 100 MHz with the fixed capacitors sized for the drawn wiring. Its coarse points put the code near 235 (near 250 before), from code 255 at 47.9 MHz (49.5 MHz before). The pairs' input conductance lowers the Q at every corner, as the note Input loss of the summing transconductors describes.

The comparator bench at ss_cold still resolves 1 mV in 0.75 ns and 0.81 ns (`signoff sim signoff/ridbp.toml comparator --corner ss_cold`, schematic).

## Attempts

Each attempt below was checked with benches/sum_char.sp (gain, input capacitance, settling) and with the DC operating point of the chain circuit at the 30 seeds of the row (gm_sum's output offset sigma), all on the schematic. From the pair sizes on, that offset is the mean of the operating points with the bit high and low, which gives 7.39 mV for the wider loads alone.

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
| pair 48/0.71, nf = 8, degeneration L = 4.15 um | 100.4 | 5.49 | settling 1.93 ns at ss_cold, within 0.1 ns of the 2 ns |
| pair 40/0.85, nf = 6, degeneration L = 4.15 um | 97.0 | 5.32 | settling 1.77 ns at ss_cold, gain 2.30 at ss_cold before the degeneration is retrimmed |
| pair 44/1.0, nf = 8, degeneration L = 3.6 um | 124.4 | 4.91 | gain 2.200 at tt and 2.034 at ff_hot, settling 1.86 ns at ss_cold |
| pair 40/1.2, nf = 8, degeneration L = 3.0 um | 140.5 | 4.76 | with L = 3.1 um for 2.206 at tt, gain 2.018 at ff_hot, and the most input capacitance |
| pair 42/1.1, nf = 8, degeneration L = 3.2 um | 133.0 | 4.86 | kept, row at 6.32 mV |

The input pairs set most of the spread. The attempts marked over the 60 fF limit were judged against the limit the first cut held, which is replaced as the fix describes. A cascode does not help, because the input capacitance is mostly gate-source capacitance. A longer pair adds input capacitance faster than a wider one of the same area, since its lower gm needs less degeneration, which bootstraps less of the gate-source capacitance, while a wider pair adds drain capacitance at the comparator input and slows the settling. The kept pair lies between the two.
