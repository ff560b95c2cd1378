# Resonator layout

layout/resonator.tcl draws the resonator of design/resonator.spice in Magic, with gf and gr (one gm_res
cell placed twice), cmfb and qenh on V2, a capbank on each node pair and four fixed MIM capacitors.
Every device comes from the kit's generators (the sky130:: procedures behind magic::gencell), and
the script lays the wires as plain boxes and vias. It writes build/layout/ (a .mag for each cell and
resonator.gds), and signoff judges the GDS.

## Use

    make netlists core    # draw, extract through signoff into build/extracted/resonator.spice, check p/n balance
    make layout-png       # render doc/resonator-layout.png from the GDS

`signoff run signoff/resonator.toml` runs DRC (Magic's full rules and the kit's KLayout deck), LVS
against design/resonator.spice with the leaves' netlists, and the ring row on the extraction.

`python3 layout/symmetry.py build/extracted/resonator.spice` reads the extraction's capacitors and
prints, for v1p and v1n, v2p and v2n, and the p and n top-plate nets of each bit of both banks, the
wiring capacitance of each side, the difference and the neighbour that differs most. A neighbour is
compared with its mirror image, the net whose name ends in n for one ending in p (or b for a) where
that net exists. It exits with 1 if a difference reaches 1 fF and with 2 if a net is missing or a
line cannot be read. `make core` runs it after the extraction, so an unbalanced drawing fails the build.

## Cells

| cell | contents | size, um |
|---|---|---|
| gm_res | 28 devices: the tails ABBA in parts of 15 fingers and the input pair ABBA in parts of 8 fingers, each group in one guard ring with a dummy at each end, the PMOS loads and cascodes ABBA in two parts, CC beside the degeneration resistors | 174 x 50 |
| cmfb | 9 devices, both pairs mirrored about the reference with a dummy at each end, the loads in common centroid | 36 x 31 |
| qenh | 20 devices, the degeneration resistor lying flat beside the loads | 137 x 34 |
| capbank | 16 switches and 510 MIM units of 2.06 um, bit k in 2^k units, the p and n groups alternating about the centre | 209 x 82 |
| resonator | the cells above and four 23 um MIM capacitors | 557 x 154 |

## Drawing

A leaf is two rows of devices, NMOS below and PMOS above. Most devices stand in their own guard ring,
and a strip of local interconnect joins the rings of a group and meets the group's body contact. The
tails and the input pair of gm_res stand without rings of their own, each group in one ring that the
script draws as the generator draws its own, so that the dummies at the ends see the same
neighbours as the active fingers. The pair has 15 fingers a side, so its ABBA parts have 8 and 7
fingers and the two centroids lie one finger pitch (0.64 um) apart.

Each device brings its source and drain buses (metal2 over the fingers) and its gate bar (metal1)
to metal3 stubs, and the stubs drop onto metal2 tracks, one a net, in a channel beside the row. Lanes
of metal3 at the cell's left edge join the two channels and carry the ports to the bottom edge, where
they are labelled. The script stops with the nets named if two stubs come closer than 0.63 um.

Pairs are drawn so that both halves see the same wires. A net listed twice in a channel's order gets
a shield track over the channel's whole length, and a net listed twice in the lane order a shield
lane over the cell's height. In gm_res, cmfb and qenh each input and output lane has a supply lane on
both sides, the lanes mirrored about the middle one (outp, vdd, inp, vss, inn, vdd, outn in gm_res),
and each half of a pair lies between vss or vdd shield tracks, the two halves over one span.

CC, the MIM capacitor across the sources of gm_res, stands in the NMOS row beside the degeneration
resistors, raised so that both plates come down to the channel beside each other. Its top plate
leaves through metal4 to a via3 1.5 um below the bottom plate, and its top plate is on sp in both gf
and gr, which are one cell.

Each bank puts its groups in the order p0 n1 p2 n3 p4 n5 p6 n7 p7 n6 p5 n4 p3 n2 p1 n0, so that the
bank is its own mirror image with p and n exchanged and the largest bits stand nearest its centre. The
p and n centroids lie 5.2 um apart, and the halves of bit 7 41 um. The bottom plates rise on metal4 to
metal5 buses on two levels. The left half hangs p on the lower level and n on the upper, the right
half the other way round, and outp and outn leave at both edges. Every riser runs to the upper level, so
that both halves carry the same metal.

The top cell puts the V1 capacitors, both banks and the V2 capacitors (in the corner over qenh) above
one channel, and gf, gr, cmfb and qenh below it, flipped so that their ports face the channel. The
channel runs vss, v1p, vdd, v1n, vss, v2p, vdd, v2n, vss and then the static nets, the shields over
its whole length and strapped at its left end, and each node pair's tracks run over one span. The top
cell labels its 23 ports on the channel tracks at its left edge.

The sizes of every device stand in one table at the top of the script, one dictionary a cell, in
the schematics' W (total), L and nf. A row splits a device into equal parts of its fingers, or into
parts of given finger counts.

## Results

From `signoff run signoff/resonator.toml -j 3` on commit cbeb8b3, which ended SIGNOFF PASS:

| check | result |
|---|---|
| DRC, Magic full rules and KLayout deck | no violation |
| LVS | match, 153 devices and 23 ports |
| wiring capacitance (pex) | 5743 fF |
| area | 85983 um2 |
| ring decay with zero input, QEN = 6 | met at every corner, 39.83 to 52.84 dB (table below) |
| planted faults | 3 of 3 caught, the layout fault by the ring row at every corner (section Planted fault) |

The ring row of signoff/resonator.limits.toml, from the ring bench of signoff/resonator.toml
(`python3 -m ridbp.core ring`) on the extracted layout:

| corner | code | Q | decay, dB |
|---|---|---|---|
| tt | 106 | 136.7 | 40.72 |
| ss_cold | 62 | 104.8 | 52.84 |
| ff_hot | 185 | 140.5 | 39.83 |

The bench trims the code as ridbp.bench does (AC over the codes, resonance nearest 50 MHz), biases the
resonator from the bias cell and a res_high_po reference, loads V1 with 300 kohm differential (more
than gm_in's 238 to 258 kohm) and holds V1's common mode with a conductance that sees only the common
mode, then kicks V2 with 10 fC and follows 200 resonance periods. Its Q is lower than that of the
loop filter in the notch bench of signoff/ridbp.toml at ss_cold (note Resonator damping on the
extracted layout).

The notch bench of signoff/ridbp.toml (`signoff sim signoff/ridbp.toml cmfb notch --corner
tt,ss_cold,ff_hot --samples 0 -j 3` on commit debcf9f, the same drawing, extracted resonator with
the other blocks as schematics):

| corner | code | notch error | Q |
|---|---|---|---|
| tt | 80 | -0.105% | 118.8 |
| ss_cold | 42 | -0.151% | 127.6 |
| ff_hot | 152 | +0.022% | 103.1 |

The balance of each pair, from layout/symmetry.py after `make core` (extracted wiring capacitance
of each side and their difference, design note Unequal wiring on the two halves of the node pairs):

| nets | p, fF | n, fF | p - n, fF |
|---|---|---|---|
| v1p, v1n | 616.42 | 617.13 | -0.71 |
| v2p, v2n | 701.42 | 702.41 | -0.99 |
| bank bits 0 to 7, p and n top plates, either bank | 2.52 to 158.44 | 2.56 to 158.45 | -0.04 to +0.04 |

Each node carries about 88 fF more wiring than in the drawing of commit 7e52b4b, 65 fF of it in the
metal5 buses and risers of the interleaved banks, so each corner trims 7 to 11 codes lower (ring
bench 114, 69 and 193 then).

## Planted fault

tests/faults/input_guarded_by_cascode_nodes.patch guards each input of gm_res with the cascode node it
drives instead of vss, on both sides of its track. LVS sees the same nets, but each input then
couples to its own cascode node (21.8 fF against 3.05 fF), which delays the output current of gm_res
and undoes the damping. With it the ring bench gives Q = -67.4, -73.4 and -76.2 and a decay of
-37.55, -37.78 and -36.16 dB at tt, ss_cold and ff_hot (extracted layout with the fault, commit
fa4e766), and the ring row fails at every corner. On commit cbeb8b3, with the input pair in 16
fingers a side, the faults check of the same run reads -36.24 to -38.01 dB.

tests/faults/input_dummies_on_drains.patch, which ties the end dummies of the input pair to the drains
beside them, is no longer caught (commit fa4e766): Q rises from 123.3 to 485.2 at tt and the decay stays at 11.36 dB,
and with the shorted dummies' junctions zeroed (the extraction gives them the cascode node's whole
diffusion a second time) Q is 190.2 and the decay 29.41 dB. A capacitance from an input lane to an
output lane does not move the ring row at all, since gf and gr are one cell used in opposite senses
(design note Planted layout fault no longer caught by the ring row).
