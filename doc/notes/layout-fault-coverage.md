# Planted layout fault no longer caught by the ring row

## Failure

The planted layout fault of signoff/resonator.toml ties the end dummies of the gm_res input pair to
the drains beside them (tests/faults/input_dummies_on_drains.patch). On the redrawn resonator the pair
stands ABBA in one guard ring, both end parts belong to M1, and both dummies land on dn. The ring row
then passes at every corner, so the fault escapes.

| corner | clean: code, Q, decay | fault as extracted: Q, decay | fault, dummy junctions zeroed: Q, decay |
|---|---|---|---|
| tt | 105, 123.3, 45.30 dB | 485.2, 11.36 dB | 190.2, 29.41 dB |
| ss_cold | 62, 97.6, 56.67 dB | 299.8, 18.58 dB | 141.3, 39.47 dB |
| ff_hot | 184, 124.4, 44.78 dB | 341.4, 16.27 dB | 181.6, 30.69 dB |

The clean column is from `signoff run signoff/resonator.toml` (commit 56869a6), the second from the
ring bench of signoff/resonator.toml on a copy with the patch. For the third, a copy of that extraction
had ad, as, pd and ps set to zero on the twelve shorted dummy devices (three fingers a dummy, two
dummies a gm_res), and `python3 -m ridbp.core ring` ran on it with the corner headers of the same
runs. All are extracted layout at QEN = 6.

## Cause

Magic gives one finger of each shorted dummy the whole diffusion of the cascode node (as 27.19 um2,
ps 196.38 um), which the extraction also gives the pair's own fingers, so about half of the fault's
effect on 1/Q is a double count. With the junctions zeroed what remains is 6.7 fF more wiring on dn
and the dummies' channels, which delay the output current of one half of each gm_res a little. The
dummies' own diffusion, 5.8 um2 a gm_res, is real but zeroed too, and it is small beside the 27.19 um2
counted twice.

A capacitance between the resonator's nodes cannot be caught either. gf drives V2 from V1 and gr
drives V1 from V2 in the opposite sense, and both are one cell, so a capacitance between an input and
an output lane of gm_res joins v1p to v2p in gf and v2n to v1p in gr, and the two cancel in the
differential loop: a capacitance C from V1 to V2 adds s C (gr - gf) to the characteristic polynomial,
which is zero when gf equals gr. An input lane beside an output lane without its shield, drawn in
both halves, gave Q = 129.0 and 43.19 dB at tt against 129.0 and 43.16 dB without it.

The resonator loses damping only where a transconductor is delayed: a capacitance from an input to
its own cascode node, whose current opposes the pair's (a right half-plane zero), or from the cascode
node to ground (a pole). The damping at QEN = 6 is 1/Q = 0.008 to 0.010, so a slip must cost about
that much. Trials at tt, on the drawing of commit 5c69b71 (clean Q = 129.0, 43.16 dB):

| slip in gm_res | inp to dn in gf, fF | Q | decay, dB |
|---|---|---|---|
| none | 3.04 | 129.0 | 43.16 |
| dn track beside inp without the shield | 5.38 | 159.0 | 35.08 |
| the same, with MN1 and MN2 at the far end of the row | 7.20 | 223.5 | 24.87 |
| dn track paired with inp over its whole span, beside it | 12.44 | -2325 | -2.53 |

End dummies with their gates on the input and their diffusion on dn would couple more, but LVS
refuses them (16 nfet_01v8_lvt in the layout against 14 in the schematic), since it drops only
dummies whose terminals are all on one net.

The last slip of the table, redrawn on commit 56869a6, was caught at tt only and by 0.02 dB (Q = 18973 at tt,
577.4 and 9.41 dB at ss_cold, 1369.4 and 3.94 dB at ff_hot, in the faults check of
`signoff run signoff/resonator.toml`), too close to the limit to stand as the row's test.

## Fix

The planted fault is tests/faults/input_guarded_by_cascode_nodes.patch: the inputs of gm_res are guarded
by the cascode nodes they drive instead of by vss, the guard tracks on both sides of inp tied to dn
and those of inn to dp, with a lane for each node to join its tracks. LVS sees the same nets. The
extraction gives 21.8 fF from v1p to gf's dn (3.05 fF clean) and 87.7 fF on dn in all (25.9 fF
clean), all of it drawn wiring.

The ring bench of signoff/resonator.toml on a copy with the patch (commit fa4e766, extracted layout,
QEN = 6) gives:

| corner | code | Q | decay, dB |
|---|---|---|---|
| tt | 104 | -67.4 | -37.55 |
| ss_cold | 61 | -73.4 | -37.78 |
| ff_hot | 182 | -76.2 | -36.16 |

The ring row fails at every corner by more than 36 dB. tests/faults/input_dummies_on_drains.patch
stays as the record of the figures above, and signoff/resonator.toml no longer runs it.
