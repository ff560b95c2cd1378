# Offset of the summing transconductors

## Failure

The first gm_sum (input pairs nfet_01v8_lvt W = 20 um, L = 0.5 um, loads res_high_po W = 1 um) had an input-referred offset sigma of 4.9 mV in a 10-sample mismatch run at tt. Multiplied by the summing gain of 2.2 this is 10.7 mV at the comparator input, more than the comparator's own 8 mV sigma.

## Cause

The kit gives nfet_01v8_lvt a threshold mismatch of 5.46 mV um, so each pair contributed about 2.4 mV, and the two pairs add. The narrow load resistors added about 2 mV more, since the 0.6 V drop across them turns a 0.8% resistor mismatch into 5 mV at the output.

## Fix

The input devices became W = 34 um, L = 0.5 um, the largest that kept the input capacitance under 60 fF at every corner (58 fF at ss_cold), and the loads W = 2 um. The tail sources moved to L = 4 um so that their mismatch stays small. A 20-sample run at tt gave an input-referred offset sigma of 2.55 mV, which is 5.6 mV at the comparator input.

The chain offset row later needed more. The loads are now W = 4 um and the input devices W = 42 um, L = 1.1 um, nf = 8, with the degeneration at L = 3.2 um, which gives gm_sum an output offset sigma of 4.86 mV in the DC operating point of the chain circuit at the 30 seeds of the row, at tt on the schematic. The note Offset of gm_sum with the comparator holds those figures and the attempts.
