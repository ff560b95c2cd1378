# Tail drains shorted to vss in the scaled gm_res

## Failure

The first drawing of the scaled gm_res failed LVS. The extraction held 88 nfet_01v8 against 66 in the schematic, each tail finger as a device of its own with its drain on vss, and eleven extra gates on ib_gf and on ib_gr.

## Cause

The script placed the source and drain vias of a device at a finger pitch of 0.48 um for every gate shorter than 0.33 um, the pitch that the kit's generator draws at L = 0.15 um. The scaled tails, the reference and the replica tail have L = 0.25 um, where the generator draws a pitch of 0.54 um (L + 0.29 um, as at longer gates). The vias drifted across the strips of a ten-finger part, and the source bus met the drain strips.

## Fix

The pitch is L + 0.29 um at every length, and no less than 0.44 um for one finger or 0.48 um for several below L = 0.33 um, where the gate contacts alternate. LVS then matches and both DRC decks pass.
