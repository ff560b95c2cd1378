# Comparator kickback into the summer loads

## What was seen

With 4 kohm per side and an estimated 20 fF of summer output capacitance, the StrongARM pulls its inputs down by 0.22 V in common mode when the clock rises and pushes them up by 0.25 V when it falls, at the typical corner with a 1.2 V common mode. The figures reach 0.32 V at ff_hot with a 1.4 V common mode. The differential kick is 16 mV at the typical corner and 25 mV at ff_hot, and it comes after the decision. Both settle with the 4 kohm time constant, so the differential error left at the next rising edge is below 10 uV at every corner.

## Cause

The common-mode kick is the channel charge of the input pair. The tail node falls from about one threshold below the input to ground as evaluation starts, and the input devices (12 um by 0.5 um each, sized for offset) draw their inversion charge from the input nodes.

## Attempt that failed

A cap_mim_m3_1 capacitor of about 13 fF or 25 fF from clk to each input was tried, to inject the opposite charge. It raised the peak common-mode kick to between 0.25 and 0.42 V, because the clock edge arrives before the tail has fallen and leaves after it has risen, so the two charges land at different times. It was removed.

## Consequence for the summer

The summer outputs must tolerate a common-mode dip of about 0.3 V lasting a few hundred picoseconds after each rising clock edge, and a rise of the same size after each falling edge, without disturbing its input pairs. The comparator bench prints kickback_mv and kickback_cm_mv at each corner.
