# Phase margin of the V1 common-mode loop

## Failure

The cmfb bench gave the V1 loop 64.4, 70.1 and 58.6 degrees of phase margin at tt, ss_cold and ff_hot (schematic), against the project's aim of 60 degrees at every corner. The specification's 55 degrees held, but with 3.6 degrees to spare at ff_hot.

## Cause

The dominant pole of the loop is node V1. The second is vcmfb, the gate line that the CMFB diode MPY shares with the loads MPP and MPN. Each load was five times the diode and carried the whole tail, so the diode's transconductance drove eleven diode gate capacitances. From the operating point of the cmfb bench circuit (schematic) that pole sits at these frequencies:

| corner | MPY gm, uS | pole at vcmfb, MHz | unity-gain frequency, MHz | margin, deg |
|---|---|---|---|---|
| tt | 64 | 42.7 | 20.0 | 64.4 |
| ss_cold | 77 | 52.6 | 18.2 | 70.1 |
| ff_hot | 54 | 35.7 | 21.9 | 58.6 |

MPY carries about 10 uA in weak inversion, so its gm follows 1/T and is lowest at 85 C. The unity-gain frequency is highest at ff_hot because the MIM capacitance of node V1 is low there. Both move the wrong way at the same corner, which is why ff_hot was thinnest.

## Fix

Each load is now split into a fixed share (MPFP and MPFN, 31 uA, gate from the diode MPD fed by MNF) and a CMFB share (MPP and MPN, 60 uA), and the CMFB runs at 30 uA a tail with 12 um devices. The loads are now twice the diode instead of five times, so the pole at vcmfb sees five diode capacitances at three times the current, while the transconductance of the loop, which goes with the current under CMFB control, rises by about a third. The cmfb bench (schematic) now gives these figures:

| corner | V1 margin, deg | V2 margin, deg |
|---|---|---|
| tt | 73.3 | 78.1 |
| ss_cold | 77.9 | 81.8 |
| ff_hot | 68.8 | 73.5 |

## Second failure

A first split with a fixed share of 60 uA and a CMFB share of 40 uA gave 78.2, 81.7 and 75.1 degrees, but in the operating point of the cmfb bench circuit V1 sat 15.9, -4.1 and 43.4 mV from vdd/2 (tt, ss_cold, ff_hot), against -4.1, -13.0 and 13.2 mV for the first cut.

## Cause

The other cells on V1 deliver a net current into the node that the CMFB of gm_in must absorb (2.9 uA a side at tt and 8.6 uA at ff_hot in that operating point). With 60 uA fixed, the fixed share and the CMFB share at balance came to about 110 uA at ff_hot, 13 uA more than the tail less that residue, and a CMFB share of only 40 uA needed a 43 mV error to pull it back.

## Fix

The fixed share is sized at 31 uA, so that the CMFB share at balance sits in the middle of the residue over the corners, and the CMFB share is 60 uA, which keeps the loop's transconductance a third above that of the first cut. V1 now sits -1.3, -14.1 and 14.8 mV from vdd/2 in the same operating point.

In the modulator bench (schematic) V1 sits 0.7 mV from vdd/2 at tt and 18.1 mV at ff_hot, against 1.5 and 17.3 mV with the first cut. ss_cold was not run after the change.
