# Bias input shorted to the substrate in the top cell

## Failure

The first LVS run of the whole resonator reported the ports ib_gf and vss shorted, on the net of the substrate. Every leaf had matched on its own.

## Cause

The lanes that bring a leaf's ports to its edge sit at the same offsets in every leaf. gf, the first cell of the lower row, started at the same x as the first tuning bank above the channel, so the ibias lane of gf and the vss lane of the bank fell on one x, and their channel stubs overlapped in metal3.

## Fix

The lower row starts 10 um to the right, past the lanes of the bank above. The top cell checks every pair of channel stubs closer than 0.63 um for overlapping spans and stops with the two nets named, so such a short cannot reach the GDS again. LVS then matches 151 devices and 23 ports.
