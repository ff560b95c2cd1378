# Common mode of V2

## Failure

The modulator bench put the common mode of V2 43.0 mV from vdd/2 at ff_hot (15.9 mV at tt, 0.4 mV at ss_cold), close to the specification's 50 mV. When gm_res was later scaled for linearity (note Linearity of gm_res), the phase margin of the V2 loop in the cmfb bench fell from 73.6 to 55.3 degrees at ff_hot.

## Cause

The error is static. An operating point of the loop filter as the notch bench builds it (tuning code of the corner, bit held low, QEN = 8) gave the same figures as the modulator on the landed design, 42.1, 15.0 and -0.6 mV on V2 and 16.7, -1.9 and -11.3 mV on V1 (ff_hot, tt, ss_cold, schematic). The bias block's vcm equals vdd/2, the DAC gives the same result with the bit high or low, and QEN = 0 changes nothing, so neither the DAC nor qenh unbalances the node.

The imbalance is in gf. In the scaled cell at ff_hot the loads on the replica's gate line (MPFP, MPFN) gave 2.3% more current than their width ratio to the replica load MRP, and the tails 1.1% less than their ratio to the replica tail. The drain of MRP sat 63 mV above that of the loads, because the replica cascode MRC has its drain on the diode node prep (1.35 V at ff_hot) while the real cascodes drain into the 0.95 V outputs. MRC is then left with 0.2 V across it, near triode, and needs more gate drive than the real cascodes. With the loads giving too much, cmfb turned its own share of the load from 20% down to 16%. A current of 1 uA injected into each side of V2 moved its common mode by 2.9 mV, so the loop's transconductance of 0.35 mS on each side turned an imbalance of about 16 uA into the error.

The phase margin fell because the cmfb share of the gf loads grew from 24 to 40 um with the tail current, which raised the gain of the mirror from the cmfb diode MPY and the capacitance on its gate line.

## Fix

The replica load MRP is drawn 2.5% wider than the ratio (41 um against 40 um), which cancels the mean of the two errors. The cmfb tails carry 30 uA instead of 20 uA (MTA, MTB with three fingers), and MPX and MPY are 20 um wide, so the mirror ratio to the gf share stays near 2 (1.8 before).

Operating point of the loop filter, common mode from vdd/2 (schematic):

| design | V2, tt | V2, ss_cold | V2, ff_hot | V1, tt | V1, ss_cold | V1, ff_hot |
|---|---|---|---|---|---|---|
| landed | 15.0 mV | -0.6 mV | 42.1 mV | -1.9 mV | -11.3 mV | 16.7 mV |
| scaled gm_res, MRP at the ratio | 16.7 mV | 0.4 mV | 45.3 mV | 0.6 mV | -8.7 mV | 25.1 mV |
| MRC 60 um (twice the ratio) | 5.5 mV | -9.6 mV | 29.9 mV | -13.9 mV | -22.8 mV | 6.0 mV |
| MRC 100 um | 1.1 mV | -13.3 mV | 24.9 mV | -19.9 mV | -28.7 mV | -0.3 mV |
| MRP 40.8 um | 6.5 mV | -8.1 mV | 33.7 mV | -12.4 mV | -20.3 mV | 10.9 mV |
| MRP 41 um (the fix) | 4.0 mV | -10.1 mV | 30.9 mV | -15.6 mV | -23.3 mV | 7.4 mV |

A wider MRC was not kept, because the return ratio of the common-mode loops then started at -180 degrees at ss_cold in the cmfb bench, the positive feedback through the common-mode transconductance of gf and gr described in the note Return ratios of the common-mode loops. The trim also moves V1, through gr, whose loads all follow the replica, so the V1 error at ss_cold grows from 11 to about 23 mV, within the 50 mV of the specification.

The modulator bench now gives these common-mode errors (schematic):

| corner | V1, before | V2, before | V1, now | V2, now |
|---|---|---|---|---|
| tt | 1.5 mV | 15.9 mV | 15.3 mV | 4.6 mV |
| ss_cold | 11.1 mV | 0.4 mV | 22.8 mV | 9.1 mV |
| ff_hot | 17.3 mV | 43.0 mV | 8.1 mV | 31.5 mV |

The same runs give tone_error_db 0.13, 0.24 and 0.50 and max_run 7 at tt, ss_cold and ff_hot, and power_mw 3.37 at tt (2.56 before).

Phase margins of the cmfb bench (schematic):

| loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| V1, landed | 64.4 deg | 70.1 deg | 58.6 deg |
| V2, landed | 78.1 deg | 81.8 deg | 73.6 deg |
| V1, scaled gm_res, cmfb unchanged | 66.6 deg | 71.6 deg | 62.1 deg |
| V2, scaled gm_res, cmfb unchanged | 63.0 deg | 69.4 deg | 55.3 deg |
| V1, now | 67.6 deg | 72.0 deg | 62.6 deg |
| V2, now | 70.9 deg | 75.6 deg | 63.9 deg |

## Hazards

The residue that the trim leaves follows the corners, from -10 mV at ss_cold to +31 mV at ff_hot on V2. The loop transconductance is bounded by the current of the cmfb share, so a larger share would cut the error further, at the cost of the capacitance on the vpb line and with it the phase margin.
