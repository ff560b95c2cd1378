# Return ratio of the V1 common-mode loop

## Failure

The V1 loop closes inside gm_in, so it cannot be broken at a cell pin. Driving the vcm input of gm_in and taking T = H/(1 - H) from the closed-loop response gave a return ratio of -48 at low frequency, because the error amplifier also responds to the common mode of its own inputs (about 2% of its differential gain), which makes H slightly above one.

## Cause and method

benches/cmfb.sp injects a common-mode current at V1 and takes the return ratio as the ratio of the current returned by the gm_in outputs to the current taken by the rest of the node. This is exact when the common-mode output admittance of gm_in without feedback is small against the rest of the node, which holds above about 100 kHz where the 3 pF of the node dominates.

Below 100 kHz the rest of node V1 has a small negative common-mode conductance at the typical corner. A rise of V1 raises the sources of gf, its tails carry slightly more current, V2 falls by about 0.1 of the V1 step through the finite gain of cmfb, and the tails of gr then carry less current out of V1. The ratio is then negative at DC, although the loop itself is stable.

## Fix

Tails of gm_res were lengthened to 2 um, which cut the coupling by four. The V1 ratio starts at 0 degrees at ff_hot but still starts at -180 degrees at the typical corner, so the phase-margin measurement refuses it there. The crossing itself (20 MHz, -117 degrees, 63 degrees of margin) lies where the method holds.
