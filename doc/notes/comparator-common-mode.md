# Comparator input common mode

## Failure

The comparator and offset benches, and the characterisation's comparator run, held the StrongARM's inputs at a fixed 1.2 V common mode. In the loop the inputs sit at gm_sum's output common mode, which follows the supply, the load resistors and the bias current: 1.11 V at ss_cold and 1.29 V at ff_hot. The resolve and offset rows were judged at a common mode that the loop does not give at those corners.

## Fix

benches/comparator.sp and benches/offset.sp now hold gm_sum biased as in the loop: the bias cell fed by the reference current of the top level, gm_sum's bias from the cell's ib_sum, and all four inputs at the nodes' common mode vcm. This circuit has a supply source of its own, so that supply_ua still reads the comparator, latch and flop alone. The deck's first operating point sets the comparator's input common mode to the mean of gm_sum's two outputs and prints it as input_cm_v, and the transients then run from a source at that level.

The characterisation takes the mean of yp and yn from its own loop-filter operating points (bit held low and high) and runs the comparator at that level. The model, modulator and spectrum benches print it as input_cm_v.

benches/chain_offset.sp already drives the StrongARM from gm_sum, and its first operating point now prints input_cm_v. Its gm_sum takes its bias from a fixed 0.8 V across res_high_po instead of the bias cell, which over its 30 mismatch samples puts the comparator input 6 mV above the loop's common mode at tt, 8 mV below at ss_cold and 20 mV above at ff_hot. That deck keeps its bias feed for now (see Open below).

tests/test_decks.py runs the comparator, offset and chain_offset decks on stand-in cells whose gm_sum gives a set output common mode. The decks print that level, the kickback's common mode reads 0.2 mV from it, and a stand-in comparator that decides only above 0.6 V of input common mode decides at 0.7 V and does not at 0.5 V.

## Effect

The input common mode that the decks take from gm_sum is 1.197, 1.110 and 1.288 V at tt, ss_cold and ff_hot, and the characterisation's loop-filter run, with the whole loop filter and the input at 0.9 V, gives 1.197, 1.112 and 1.287 V, so the smaller circuit of the decks stands for the loop within 2 mV.

The comparator bench (`signoff sim signoff/ridbp.toml comparator --corner tt,ss_cold,ff_hot -j 2`, schematic) resolves 1 mV of either sign in the following times. The first column is the deck at 1.2 V with the kit cells as the kit gives them, and the others add the kit cells' junction areas (design note Junction areas of the kit cells), then the loop's common mode.

| corner | 1.2 V, kit cells as given, ns | 1.2 V, junction areas, ns | loop's common mode, junction areas, ns |
|---|---|---|---|
| tt | 0.481, 0.526 | 0.483, 0.527 | 0.483, 0.528 |
| ss_cold | 0.755, 0.812 | 0.757, 0.814 | 0.776, 0.833 |
| ff_hot | 0.395, 0.432 | 0.396, 0.433 | 0.378, 0.415 |

The kickback into the 4 kohm source in common mode falls from 200 to 171 mV at ss_cold and rises from 318 to 335 mV at ff_hot. The characterisation's resolve time to the SR latch goes from 946 to 965 ps at ss_cold and from 515 to 498 ps at ff_hot, and stays at 627 ps at tt.

The offset row's sigma over its 30 mismatch samples (`signoff sim signoff/ridbp.toml offset --corner tt,ss_cold,ff_hot`, schematic) and the mean common mode over the same samples:

| corner | before, 1.2 V, mV | after, mV | input_cm_v, mean and sigma, V |
|---|---|---|---|
| tt | 2.45 | 2.51 | 1.196, 0.013 |
| ss_cold | 2.38 | 2.33 | 1.110, 0.017 |
| ff_hot | 2.42 | 2.71 | 1.288, 0.011 |

The before column has the kit cells as the kit gives them. The common mode varies from sample to sample because gm_sum and the bias cell carry mismatch too, as in the loop.

The chain_offset row (`signoff sim signoff/ridbp.toml chain_offset --corner tt,ss_cold,ff_hot`, schematic) gives a sigma of 6.32, 6.86 and 5.99 mV at tt, ss_cold and ff_hot over its 30 samples, the same to 0.01 mV with and without the kit cells' junction areas. Its mean input_cm_v over the samples is 1.203, 1.102 and 1.308 V.

## Open

A copy of benches/chain_offset.sp whose gm_sum takes ib_sum from the bias cell and the reference current, as in the comparator bench, puts the comparator input at the loop's common mode: 1.197 and 1.110 V without mismatch at tt and ss_cold, and sample means within 3 mV of the offset bench's at each corner. Over the same 30 seeds it gives a sigma of 3.86, 4.15 and 3.73 mV at tt, ss_cold and ff_hot (`signoff sim CONFIG chain_bias --corner tt,ss_cold,ff_hot --samples 30 -j 2` on a working configuration holding the copy, schematic), and its direct step spreads more (sigma 1.99 mV against 0.86 mV at tt). The added bias cell changes which mismatch draw each device of the deck receives, so the lower figure may come from other samples rather than from the bias. A copy of the old deck with an idle bias cell added, which changes the draws and leaves the circuit, gives 4.85 mV at tt over the same 30 seeds (`signoff sim CONFIG chain_idle --corner tt --samples 30 -j 2`, schematic), against 6.32 mV. The draws alone move the figure by about a quarter, so 30 samples cannot tell what the bias feed does to it. The row keeps the fixed feed until a larger sample, or the deck's operating point over many seeds as in the design note Offset of gm_sum with the comparator, settles it.
