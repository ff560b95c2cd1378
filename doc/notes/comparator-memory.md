# Comparator memory from the SR latch load

## What failed

The first comparator drove the NAND SR latch straight from the StrongARM outputs. At the typical corner it gave the same decision for +1 mV and -1 mV, so the comparator bench found no toggle. With the StrongARM input moved to the bottom transistor of each NAND stack, the toggle came back, but the offset bench still found a trip point that depended on the previous decision. The trip point after a high decision lay 1.12 mV below the one after a low decision, with no mismatch, so a 1 mV input after an opposite decision was resolved with less than 0.5 mV of margin.

## Cause

Each StrongARM output sees the gate capacitance of one NAND input, and that capacitance depends on the voltages of the NAND output and of the internal stack node, which follow the stored state. The two outputs were therefore loaded unequally during regeneration, and always in the direction that repeats the last decision. Removing the source resistance did not change the figure (1.19 mV), so kickback into the input was not the cause. A second latch wired to the same outputs doubled it (2.10 mV).

## Fix

The srlatch cell buffers each input with two inverters before the NAND pair. The first inverter's output is low during every reset phase whatever the stored bit, so the load on each StrongARM output is the same before every decision. The offset bench now gives 0.006 mV between the two trip points at the typical corner, and the buffers take about 0.16 ns of the 0.48 ns resolve time there.
