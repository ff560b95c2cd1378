# Junction areas of the kit cells

## Failure

The retiming flops (sky130_fd_sc_hd__dfxtp_1), the comparator's clock buffer (clkbuf_4) and the flops' clock inverter (clkinv_1) were simulated from the kit's SPICE library as it is. Its transistors carry no ad, as, pd or ps, and ngspice takes the junction areas as zero, so these cells had no drain or source junction capacitance, while every device of the project's own cells carries them. The loop delay to the flop output came out short, most of all at ss_cold.

## Fix

ridbp/kit_cells.py reads each of the three cells from the kit's library (sky130_fd_sc_hd.spice under libs.ref) and writes build/netlists/CELL.spice with ad and as of W times 0.29 um and pd and ps of 2 (W + 0.29 um) on each transistor, which is what xschem writes for a one-finger device of the project's own cells. A diffusion that two transistors of the layout share is counted in each, as it is in the project's own cells. The script refuses a line of the cell that is not a transistor with a width and a length, or one that already gives junction areas. `make netlists` runs it, and signoff/ridbp.toml points the three kit cells at these files, so that every bench and configuration that includes it simulates them. The copies are build products and are not committed.

## Effect

The characterisation's timing run (the comparator, both flops, gm_sum and the DAC as in the top level, with the bit toggling each cycle) gives the following, from a working configuration that adds that run as a command bench to signoff/ridbp.toml at this commit and at the one before (`signoff sim CONFIG timing --corner tt,ss_cold -j 2`, schematic).

| corner | clock edge to bit, without junction areas | with them | change |
|---|---|---|---|
| tt | 2750.9 ps (0.5502 T) | 2783.8 ps (0.5568 T) | +32.9 ps |
| ss_cold | 2850.4 ps (0.5701 T) | 2906.6 ps (0.5813 T) | +56.2 ps |

The DAC's delay after the bit and its settling time constant move by 1 ps or less. The loop's coefficients assume a delay of 0.58 T, and the model takes bit_delay from this run at each corner.

The comparator bench with the kit cells alone changed (the earlier deck at 1.2 V common mode) resolves 1 mV in 0.483 and 0.527 ns at tt, 0.757 and 0.814 ns at ss_cold and 0.396 and 0.433 ns at ff_hot, against 0.481 and 0.526, 0.755 and 0.812, and 0.395 and 0.432 ns before. Its supply current rises from 50.5 to 52.7 uA at tt, since the clock buffer and the flop now charge their junctions.

signoff accepts the copies in place of the kit's cells. The dac_error bench, which holds the flops and the inverter, gives -95.56 and -95.54 dB at tt (`signoff sim signoff/ridbp.toml dac_error --corner tt`, schematic), against -95.9 dB for both pairs in the sign-off run recorded under Results in the project's overview.

The whole modulator at ss_cold with the copies and the comparator characterised at the loop's common mode (design note Comparator input common mode) measures a loop delay of 0.592 T to the flop output, against 0.582 T in that sign-off run, a rise of 0.010 T (50 ps), close to the 56 ps that the timing run gives. The same run gives a tone 0.21 dB from its signal-transfer value, a longest run of 7, common-mode errors of 17.4 and 4.0 mV at V1 and V2, and 0.079 dB between the model and the transistors (`signoff sim signoff/ridbp.toml modulator --corner ss_cold`, extracted resonator), against 0.19 dB, 7, 17.4 and 4.1 mV and 0.042 dB in that sign-off run, and draws 3.13 mW. The modulator was not run again at tt or ff_hot.
