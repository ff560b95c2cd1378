# Unequal wiring on the two halves of the node pairs

## Failure

The drawing of commit 7e52b4b put 526.97 fF of wiring capacitance on v1p and 536.91 fF on v1n, 9.95 fF
apart, in the extraction of `make core` read by layout/symmetry.py. v1p saw 4.1 fF to vdd and v1n
20.2 fF. V2's totals lay 0.65 fF apart, but only because v2p's 27.9 fF more to vdd was offset by
other neighbours. The bank halves lay within 0.4 fF, though every p unit stood left of every n unit,
the two centroids 99 um apart.

## Cause

gm_res brought its lanes out in alphabetical order, so inp lay beside inn and outn, and its channel
tracks were sorted by name after the source tracks. The top channel ran v1p, vss, v1n, vdd, v2p,
tune0, v2n, so each node of a pair had different neighbours. Each bank's outn bus ran across both
halves of the bank, twice the length of the outp bus, and the V1 tracks ended where their last stub
stood, which differed between v1p and v1n.

## Fix

Every pair is drawn so that its two halves see the same wires.

| part | drawing |
|---|---|
| gm_res, cmfb, qenh lanes | mirrored about a shield lane, with a vss or vdd lane on each side of every input and output |
| gm_res, cmfb, qenh tracks | each half of a pair between vss (or vdd) shield tracks, both halves over one span |
| top channel | vss, v1p, vdd, v1n, vss, v2p, vdd, v2n, vss, the shields over the whole channel, strapped at its left end |
| V1 and V2 tracks | each pair over one span, V1 to 269.0 um (the right edge of its bank, 195.9 um before) and V2 to 527.8 um (568.5 and 595.5 um before) |
| V2 capacitors | in the empty corner over qenh, n first |
| capbank | groups p0 n1 p2 n3 p4 n5 p6 n7 p7 n6 p5 n4 p3 n2 p1 n0, the bank its own mirror image with p and n exchanged |
| capbank buses | metal5 on two levels, p low and n high in the left half and the other way round in the right half, outp and outn leaving at both edges |

layout/symmetry.py now runs in `make core` after the extraction and fails the build on a difference
of 1 fF or more.

## Attempts

Differences p - n of the extracted wiring capacitance, from layout/symmetry.py after `make core`.

| drawing | v1p - v1n, fF | v2p - v2n, fF | largest differing neighbour |
|---|---|---|---|
| commit 7e52b4b | -9.95 | -0.65 | vdd, -16.02 and +27.92 |
| gm_res lanes and tracks mirrored with shields | -16.74 | -2.47 | vdd, -14.67 and +29.86 |
| top channel with shields, V2 capacitors over qenh | -9.02 | -10.54 | vss, -10.03 and -16.07 |
| cmfb and qenh mirrored, bank outn at its right edge, node tracks over one span | -0.61 | -0.77 | vss, -1.11 and -1.73 |
| banks interleaved p7 to n7, outp bus below outn bus | -0.66 | -0.81 | vss, -4.17 and -4.78 |
| shared guard rings in gm_res | -0.66 | -0.82 | vss, -3.67 and -5.26 |
| banks interleaved with the largest bits at the centre, one bus level each | -1.52 | -1.67 | vss, -2.73 and -4.32 |
| buses on both levels in mirrored halves | -0.73 | -1.21 | xgf_sp/xgf_sn -0.96, vss -2.01 |
| V2 capacitors n first (the drawing) | -0.73 | -0.97 | xgf_sp/xgf_sn -0.96, vss -1.75 |

After the third row most of the asymmetry was to vss, and it went when the fourth row gave each
bank's two buses one length: the outn bus, twice as long as the outp bus, had carried the extra
substrate capacitance. With the largest bits at the bank's centre both buses span the bank, and the
upper one, with no metal above it, saw about 2 fF more of the substrate than the lower one, whose
lower side faces the capacitor array. Swapping the levels halfway cancels that in each bank.

What is left lies in gm_res. A flat extraction of gm_res alone gives outp 0.97 fF less than outn and
inp 0.22 fF less than inn. The outputs of the PMOS row stand ABBA, so outp is on the outer parts at the
row's end and outn on the inner ones, and the input pair's parts of 8 and 7 fingers put inp 0.96 fF
less to sp than inn to sn. The pair now has 16 fingers a side (80 um, with the replica inputs MRIP and
MRIN at 8 um to keep their density), so its ABBA parts are equal and share one centroid. The p/n
differences of make core then read -0.71 fF on V1 and -0.99 fF on V2, against -0.73 and -0.97 fF
with the 8 and 7 split, so the remainder on V2 comes from the outputs and the wiring. V1 takes gf's inputs and gr's outputs and V2 the other two, so the two
differences add on one pair and partly cancel on the other.
