# Input loss of the summing transconductors

## Failure

With the input pairs of gm_sum at W = 42 um, L = 1.1 um, the loop filter's Q at the one Q-enhancement code fell from 311 to 213 at tt and from 349 to 256 at ss_cold (notch bench, `signoff sim signoff/ridbp.toml notch --corner X --schematic`). At ff_hot the coarse sweep of the same bench gives Q of 185 to 192 from code 128 to code 255, where it gave 260 to 340 before. The plan asks for a Q of 200 or more at every corner.

## Cause

A degenerated pair's input admittance has a real part, because the gate-source capacitance reaches the inputs through the degeneration resistor and the source node. benches/sum_char.sp gives the V1 pair an input conductance of 0.64 uS at tt with the larger pair, against 0.24 uS with the first cut's 34/0.5 (0.45 uS at ss_cold and 0.60 uS at ff_hot with the larger pair). Each node carries one pair, and 0.4 uS more on each node against the node's 471 uS of susceptance adds about 0.0017 to 1/Q, close to the 0.0015 that the notch bench shows at tt.

The other pair sizes tried for the offset give 0.54 uS (48/0.71, degeneration L = 4.15 um) to 0.64 uS (40/1.2, L = 3.1 um) at tt with the gain near 2.2, so the loss follows the gate area more than its shape.

## Fix

None in this change. The gm_sum offset row needs the pair's area, and the Q is set by the Q-enhancement code, which belongs to the resonator. The added loss leaves the notch where the trim puts it, and the extra damping keeps the ring row further from oscillation, but the plan's Q target is now missed at ff_hot on the schematic and holds at tt by 13.
