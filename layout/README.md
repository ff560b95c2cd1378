# Resonator layout

layout/resonator.tcl draws the resonator of design/resonator.spice in Magic, with gf and gr (one gm_res
cell placed twice), cmfb and qenh on V2, a capbank on each node pair and four fixed MIM capacitors.
Every device comes from the kit's generators (the sky130:: procedures behind magic::gencell), and
the script lays the wires as plain boxes and vias. It writes build/layout/ (a .mag for each cell and
resonator.gds), and signoff judges the GDS.

## Use

    make netlists core    # draw, then extract through signoff into build/extracted/resonator.spice
    make layout-png       # render doc/resonator-layout.png from the GDS

`signoff run signoff/resonator.toml` runs DRC (Magic's full rules and the kit's KLayout deck), LVS
against design/resonator.spice with the leaves' netlists, and the ring row on the extraction.

## Cells

| cell | contents | size, um |
|---|---|---|
| gm_res | 28 devices, the input pair in ten interleaved parts with a dummy at each end, the tails in six interleaved parts, the PMOS loads and cascodes each in two common-centroid parts, CC beside the degeneration resistors | 172 x 42 |
| cmfb | 9 devices, both pairs mirrored about the reference with a dummy at each end, the loads in common centroid | 35 x 28 |
| qenh | 20 devices, the degeneration resistor lying flat beside the loads | 135 x 28 |
| capbank | 16 switches and 510 MIM units of 2.06 um, bit k in 2^k units, both sides drawn alike | 206 x 78 |
| resonator | the cells above and four 23 um MIM capacitors | 608 x 139 |

## Drawing

A leaf is two rows of devices, NMOS below and PMOS above, each device in its own guard ring. A strip of
local interconnect joins the rings of a group and meets the group's body contact. Each device brings
its source and drain buses (metal2 over the fingers) and its gate bar (metal1) to metal3 stubs, and
the stubs drop onto metal2 tracks, one a net, in a channel beside the row. Lanes of metal3 at the
cell's left edge join the two channels and carry the ports to the bottom edge, where they are
labelled. The script stops with the nets named if two stubs come closer than 0.63 um.

CC, the MIM capacitor across the sources of gm_res, stands in the NMOS row beside the degeneration
resistors, raised so that both plates come down to the channel beside each other. Its top plate
leaves through metal4 to a via3 1.5 um below the bottom plate, and its top plate is on sp in both gf
and gr, which are one cell.

The top cell puts the V1 capacitors and both banks above one channel, and gf, gr, cmfb, qenh and the
V2 capacitors below it, flipped so that their ports face the channel. Each node track runs between
quiet tracks (supplies and static codes), never beside its partner or the other node pair. The top
cell labels its 23 ports on the channel tracks at its left edge.

The sizes of every device stand in one table at the top of the script, one dictionary a cell, in
the schematics' W (total), L and nf. The rows split a device into equal parts of its fingers.

## Results

From `signoff run signoff/resonator.toml` on the drawn layout:

| check | result |
|---|---|
| DRC, Magic full rules and KLayout deck | no violation |
| LVS | match, 174 devices and 23 ports |
| wiring capacitance (pex) | 4921 fF |
| area | 84592 um2, 608 x 139 um |
| ring decay with zero input, QEN = 6 | met at every corner, 36.90 to 48.41 dB (table below) |
| planted fault | caught by the ring row at tt and ss_cold, -6.35 and -0.92 dB |

The ring row of signoff/resonator.limits.toml, from the ring bench of signoff/resonator.toml
(`python3 -m ridbp.core ring`) on the extracted layout, in the clean run of the faults check of
`signoff run signoff/resonator.toml --only faults` on commit b7b5526:

| corner | code | Q | decay, dB |
|---|---|---|---|
| tt | 114 | 150.4 | 37.10 |
| ss_cold | 69 | 114.8 | 48.41 |
| ff_hot | 193 | 151.0 | 36.90 |

The bench trims the code as ridbp.bench does (AC over the codes, resonance nearest 50 MHz), biases the
resonator from the bias cell and a res_high_po reference, loads V1 with 300 kohm differential (more
than gm_in's 238 to 258 kohm) and holds V1's common mode with a conductance that sees only the common
mode, then kicks V2 with 10 fC and follows 200 resonance periods. Its Q is lower than that of the
loop filter in the notch bench of signoff/ridbp.toml, most of all at ss_cold (note Resonator damping
on the extracted layout).

## Planted fault

tests/faults/input_dummies_on_drains.patch ties the two end dummies of the gm_res input pair to the
drains beside them. LVS drops shorted dummies, but their capacitance on the cascode nodes delays gm_res
and undoes the damping. At QEN = 6 the ring bench then gives Q = -909.2 and a decay of -6.35 dB at tt,
Q = -5057 and -0.92 dB at ss_cold, and Q = 4629 and +1.10 dB at ff_hot (extracted layout with the
fault, same run), so the ring row fails at tt and ss_cold. At QEN = 8 it failed at every corner,
by 9.47 to 18.62 dB. The Q-enhancement resistor drawn at half length would be no such fault, since LVS
compares the length of a straight resistor and refuses the layout.
