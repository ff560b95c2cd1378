# Resonator damping lost to coupling between the source nodes

## Failure

The first extraction of the drawn resonator rang with Q = 45.1 at tt (code 33, decay 80.05 dB), where
the schematic gives Q = 301.2 (code 97, decay 18.47 dB). Both figures are from the ring bench of
signoff/resonator.toml at tt, the first on the extracted layout and the second with --schematic.

## Cause

The extraction put 22.9 fF between the source nodes sp and sn of each gm_res. In the first layout the
gate capacitors MCFP and MCFN stood in the PMOS row, so sp and sn ran up the cell in neighbouring
lanes and along neighbouring tracks, the tracks sorted by name. A capacitance across the
degeneration adds a phase lead to gm_res and so damping to the resonator, the same mechanism as the
gate capacitors (see the note on the damping over the corners). 23 fF is two thirds of the gate
capacitors' own capacitance.

## Fix

The gate capacitors now stand at the end of the NMOS row beside the degeneration resistors, each in
its own well, so sp and sn need no lanes, and the channel order puts a vss track between their
tracks. The extraction then gives 3.5 fF from sp to sn, and the ring bench at tt gives Q = 182.3
(code 37, decay 30.76 dB, extracted layout, still with the first capacitor sizes).
