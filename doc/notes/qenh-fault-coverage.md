# Q-enhancement faults and the ring row

## Failure

A shorted degeneration resistor in qenh was planted as the circuit fault that the ring row should catch. At the typical corner the ring decay fell from 22.4 dB to 7.8 dB, so the resonator still settles and the row still passes. The fault is not caught at any corner where the clean design passes.

## Cause

The pair runs in weak inversion on a few microamperes, and its undegenerated transconductance is only about twice the degenerated one. At QEN = 8 the extra negative conductance stays below the loss of node V2.

## Fix

The design was not weakened to expose the fault. A second fault was planted beside it, a slipped decimal point that draws the qen3 leg of the tail ten times too wide. It makes the resonator oscillate at the typical corner (ring decay -39 dB), and the ring row catches it.

When gm_res was later rebuilt for flat damping over the corners, the unenhanced Q rose from 71 to 86 at the typical corner, and with it the margin that qenh has to overcome shrank. The shorted resistor then gives a ring decay of -4.4 dB at tt and -2.7 dB at ss_cold, so the ring row catches both faults.
