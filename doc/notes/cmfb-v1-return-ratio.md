# Return ratios of the common-mode loops

## Design

gm_in brings the gates of its CMFB error amplifier out as the pins sensep and sensen, which the level above ties to outp and outn. The cmfb bench opens the V1 loop at these wires and the V2 loop at the gate line of the gf loads, and takes each return ratio from Middlebrook's voltage and current injections (in common mode for V1, both sense wires together). Each loop is measured with the other one closed. The table below comes from the bench as it first stood, on schematic leaves at code 89; the design note Common-mode loops on the extraction gives the loops on the extraction at each corner's own code.

| corner | V1 margin | V2 margin |
|---|---|---|
| tt | 63.5 deg | 78.6 deg |
| ss_cold | 68.5 deg | 83.1 deg |
| ff_hot | 57.8 deg | 74.0 deg |

Both return ratios are positive and real at low frequency at every corner (98 to 133 for V1, 79 to 107 for V2).

## First failure

The V1 loop first closed inside gm_in, so the cmfb bench split an injected common-mode current between the gm_in outputs and the rest of node V1. That ratio is the return ratio only where the 3 pF of the node dominates, and below about 100 kHz it started at -180 degrees at the typical corner, so the phase-margin measurement refused it.

## Second failure

With the loop opened at the sense wires, both return ratios still started at -180 degrees at ss_cold (about -110 for V1 and -140 for V2). An open-loop common-mode analysis at 1 Hz at ss_cold gave the conductance matrix of the two nodes with both loops open:

| | into V1 | into V2 |
|---|---|---|
| from V1 | 6.0 uS | 85 uS |
| from V2 | 78 uS | 4.7 uS |

The cross terms are the common-mode transconductance of gf and gr. A rise of the input common mode of a gm_res raises its source nodes, its tails (about 90 mV above their saturation voltage at ss_cold) then carry more current, and the loads, biased by a replica whose input sat at vcm, did not follow. The product of the cross terms (6.6e-9 S2) exceeded the product of each node's own conductance and the other loop's correction (about 3.5e-9 S2), so each node seen from its own CMFB had a negative conductance at DC. Making the cmfb share of the gf loads larger (50% instead of 20%) cured the V1 loop but not the V2 loop.

## Fix

The replica input of gm_res is now two devices of half width (MRIP and MRIN) whose gates are the inputs inp and inn of the cell, sharing the replica tail. The replica tail then follows the input common mode exactly as the real tails do, and its current change is mirrored into the loads, so the common-mode transconductance of the cell cancels to first order (wholly in gr, whose loads are all from the replica, and in the 80% replica share of gf). The differential signal cancels in the replica pair. gm_res no longer has a vcm pin.
