# Compression of gm_res against its common-mode transconductance

## Failure

The compress row (at most 0.5% of gm lost at 200 mV peak differential) is still missed by the landed gm_res at tt and ff_hot, 0.745% and 0.807% on the schematic. The first two attempts are in the notes Large-signal compression of gm_res and Linearity of gm_res. This is the third.

## Attempt

The expansion at ss_cold comes from the tails reaching triode on the negative peaks of the source swing, and the compression at tt and ff_hot falls with the square of the tail current at a given Gm. The attempt raised the tail current by 1.25 and halved the current density of the reference and the tails, so that the tails sit further from triode at ss_cold, and scaled the pair, loads, cascodes and replica with the current.

| device | landed | attempt |
|---|---|---|
| reference MREF, MNB | nfet_01v8 1.75/0.25 | 3.5/0.25, nf 2 |
| tails MT1, MT2 | 52.5/0.25, nf 30 | 131.25/0.25, nf 75 |
| replica tail MRT | 10.5/0.25, nf 6 | 26.25/0.25, nf 15 |
| pair M1, M2 | nfet_01v8_lvt 75/0.35, nf 15 | 150/0.35, nf 30 |
| degeneration RSA, RSB | L = 2.0 | L = 2.2 |
| cascodes MN1, MN2 | 16.8/0.15, nf 4 | 18.9/0.15, nf 5 |
| loads MPFP, MPFN and MPCP, MPCN | 160/1 and 40/1 | 200/1 and 50/1 |
| load cascodes MCP, MCN | 150/1.5 | 180/1.5 |
| replica MRIP, MRIN, MRN, MRC, MRP | 7.5, 7.5, 3.36, 30/1.5, 41/1 | 15, 15, 4.2, 37.5/1.5, 51.25/1 |

A copy of the compress bench with these sizes, run on the schematic outside the product at the three sign-off corners and the two passive crossings, gave:

| corner | drop at 200 mV, landed | drop at 200 mV, attempt | Gm, attempt |
|---|---|---|---|
| tt | 0.745% | 0.413% | 499 uS |
| ss_cold | 0.086% | 0.085% | 481 uS |
| ff_hot | 0.807% | 0.427% | 541 uS |
| ss, 1.71 V, -40 C, low passives | -0.409% | -0.381% | 638 uS |
| ff, 1.71 V, 85 C, high passives | 1.022% | 0.576% | 412 uS |

At ss_cold the tails sit 118 mV from triode against 79 mV, and one cell draws 724 uA against 582 uA at tt. The row would be met at the sign-off corners, and the passive crossings would still miss.

## Cause

The attempt was carried into the drawn resonator on the present floor plan outside the product, and two effects appeared there.

The wider devices doubled the wiring capacitance on each source node of gm_res (56 to 99 fF), whose lead with the degeneration took the loop filter's Q at QEN 6 to 44, 32 and 55 at tt, ss_cold and ff_hot (notch bench, extracted). Turning the gate capacitors MCFP and MCFN to each input's own source as a lag (2/2 um) and leaving out the source MIM CC restored it. At QEN 7 the notch bench gave Q 184, 99 and 235, the ring row 30.5, 55.8 and 23.8 dB, and its ten mismatch samples at tt 15.0 to 74.7 dB.

The common-mode loops did not survive. The cmfb bench on that extraction, with the DAC balanced as in the product's bench, gave 16 degrees for the V1 loop and 28 degrees for V2 at tt, and 24 and 31 degrees at ss_cold, against 55. The V1 return ratio shows a common-mode resonance near 36 MHz with a peak of 3.2. gm_res alone, with its inputs driven in common mode and its outputs held at vdd/2, has a common-mode transadmittance of 37 uS at 10 MHz as landed and 60 uS in the attempt. With the landed tails and every other size of the attempt it is 36 uS, and with a pair of 100 um it stays at 62 uS, so the tails set it. Their drain capacitance sits on the source nodes, which follow the input common mode, and its current reaches the outputs directly, while the replica cancels the tails' common-mode current only through the pole of its mirror. Short tails (L = 0.15 um at the same current density) raised it to 111 uS and lost the compression.

## Result

The attempt was not adopted. Linearity at ss_cold needs tails far from triode, which at this common mode means wide tails at a low density, and their drain capacitance on the source nodes breaks the common-mode loops that gf and gr couple. The compress row stays on the pending list with its best figure, 0.807% at ff_hot, and three recorded attempts. A cell that reaches it needs another topology, for example tails whose drain capacitance does not load the source nodes, or a higher node common mode.
