# Common-mode loops on the extraction

## Design

Each resonator node pair has one common-mode loop. The CMFB of gm_in holds V1, and the cmfb cell
holds V2 through the gate line vpb_gf, which it drives from its diode MPY and which carries the
cmfb share of the gf loads (MPCP and MPCN). The cmfb bench judges both loops at the corner's own
tuning code on the drawn resonator's extraction, with the next stages that load the nodes in the
modulator.

The bench runs the trim search first, as the notch and ring benches do, and writes the code it
finds to both banks, with QEN at 6. It then builds the loop filter as the top level does: the bias
cell fed by the reference current, gm_in, the extracted resonator, the DAC, and gm_sum loaded by
the StrongARM. No ideal resistor or capacitor loads a node. The DAC's bit and its complement are
both held low, so that both switches of each pair are on, as in the drivers' make-before-break
overlap, and each output carries half its current. That is the mean state of the running loop,
whose nodes carry no differential offset on average.

| loop | where it is opened | injections |
|---|---|---|
| V1 | gm_in's sense wires, which the loop filter ties to V1, both together | voltage in series with each wire, current into each sense pin, in common mode |
| V2 | between vpb_gf and the gates of the gf loads, in a copy of the extraction | voltage in series, current into the load gates |

The V2 break is made in the bench's own copy of the extracted netlist. Every transistor of the
resonator whose gate is on vpb_gf and whose drain is not takes its gate from a new net, which the
copy brings out beside vpb_gf. cmfb's diode MPY, whose drain and gate are both on vpb_gf, keeps
its connection, and so does the wiring capacitance of the line. The copy is a second subcircuit,
so the trim search still runs on the resonator as drawn. The split fails if the extraction holds
no such transistor.

Each return ratio combines the two injections by Middlebrook's formula and is measured with the
other loop closed, from 10 Hz to 10 GHz at 50 points a decade. For each loop the bench prints the
sign and magnitude of the return ratio at 10 Hz, its unity crossing, the count of
counter-clockwise encirclements of -1 by its Nyquist plot, and the response of the closed loops
to a common-mode current step of 5 uA into each side of the node pair (100 ps edge). Then it
prints pm_deg for each loop. A return ratio that starts at -180 degrees gets no margin, and the
bench then exits with an error after printing the other figures.

| figure | meaning |
|---|---|
| v1_lf_sign, v2_lf_sign | sign of the real part of the return ratio at 10 Hz |
| v1_lf_gain, v2_lf_gain | its magnitude there |
| v1_unity_mhz, v1_unity_phase_deg | first unity crossing and the unwrapped phase there |
| v1_encirclements | counter-clockwise encirclements of -1, over negative and positive frequency |
| v1_step_mv | change of the node pair's common mode after the step |
| v1_step_overshoot_pct | swing past the final level, as a share of the change |
| v1_step_settling_ns | time from the step to the last departure of more than 2% of the change |
| pm_deg | phase margin, V1 then V2, for a loop that starts near 0 degrees |

The closed loop is stable when the encirclement count equals the number of right-half-plane
poles of the opened loop. The step is the direct check: it must settle in the first half of its
1 us window.

## Results

The figures below come from `signoff sim signoff/ridbp.toml cmfb notch --corner tt,ss_cold,ff_hot
--samples 0 -j 3` and `signoff sim sweeps/crossed.toml cmfb notch --corner CORNERS --samples 0 -j 2`
on commit debcf9f, the symmetric drawing with the input pair in 16 fingers a side, on the extracted
resonator with the other blocks as schematics.

| corner | code | V1 margin, deg | V2 margin, deg | V1 at 10 Hz | V2 at 10 Hz | V1 unity, MHz | V2 unity, MHz |
|---|---|---|---|---|---|---|---|
| tt | 80 | 75.16 | 68.77 | +152.5 | +331.2 | 28.93 | 18.88 |
| ss_cold | 42 | 75.82 | 71.63 | +205.3 | +718.9 | 31.29 | 20.36 |
| ff_hot | 152 | 74.75 | 66.24 | +99.6 | +163.1 | 26.76 | 17.01 |
| ss_cold_passives_low | 230 | 77.70 | none given (73.91 at the crossing) | +371.1 | -1462.5 | 27.48 | 18.25 |
| ff_hot_passives_high | 9 | 62.18 | 64.66 | +90.6 | +155.3 | 32.16 | 18.06 |
| ff_cold | 98 | 76.60 | 68.80 | +179.5 | +341.8 | 30.54 | 20.61 |
| ss_hot | 65 | 71.59 | 69.10 | +118.0 | +310.3 | 28.39 | 17.60 |

Every loop that the margin routine judges has 62 degrees or more, the least being V1 at
ff_hot_passives_high with 62.18 degrees, and the cmfb_pm row holds 66.24 degrees at the sign-off
corners. The review of the drawn core and the model (case D3) gave 69.7 and 70.9 degrees at
ss_cold and 70.3 and 63.5 degrees at ff_hot on schematics at each corner's own code, and 58.9 and
65.5 degrees at ff_hot_passives_high on a split extraction.

Common-mode steps of 5 uA into each side, with both loops closed:

| corner | V1 change, mV | V1 overshoot, % | V1 settling, ns | V2 change, mV | V2 overshoot, % | V2 settling, ns |
|---|---|---|---|---|---|---|
| tt | 10.26 | 2.31 | 37.2 | 13.99 | 2.51 | 17.9 |
| ss_cold | 10.31 | 1.73 | 19.8 | 14.12 | 1.43 | 11.8 |
| ff_hot | 9.98 | 2.80 | 50.9 | 13.62 | 5.50 | 27.3 |
| ss_cold_passives_low | 8.34 | 1.45 | 14.5 | 11.80 | 0.87 | 19.3 |
| ff_hot_passives_high | 12.82 | 8.09 | 44.7 | 17.13 | 13.44 | 39.2 |
| ff_cold | 8.99 | 2.35 | 34.8 | 12.05 | 2.33 | 17.9 |
| ss_hot | 11.58 | 2.51 | 40.4 | 16.07 | 3.03 | 18.7 |

Each node pair moves by about 8 to 17 mV for 10 uA in all, so the closed loops hold the common
mode with about 1 mS.

## Failure

The first form of the bench held the DAC's bit low. At ss_cold the return ratio of the V2 loop
then started at -180 degrees, and at ss_cold_passives_low both loops did, so the cmfb_pm row had no
value at ss_cold, a sign-off corner (commit 683b495, the drawing before it was made symmetric).

| corner | loop | return ratio at 10 Hz | opened loop's real pole | encirclements |
|---|---|---|---|---|
| ss_cold | V2 | -1707 | about 12 kHz | 1 |
| ss_cold_passives_low | V1 | -4271 | about 6 kHz | 1 |
| ss_cold_passives_low | V2 | -195 | about 96 kHz | 1 |

The pole is where the phase has risen 45 degrees from -180. Each return ratio then rises to
about -90 degrees and crosses unity as a loop with a good margin would.

## Cause

The positive path runs from V1 through gf to V2 and through gr back to V1. An AC analysis at 1 Hz
on the bench's circuit, with both loops opened at the same places by 1e9 H in series and 1 F to
ground, gives the common-mode conductance matrix of the node pairs, in uS a side:

| corner | into V1 from V1 | into V1 from V2 (gr) | into V2 from V1 (gf) | into V2 from V2 |
|---|---|---|---|---|
| tt | 3.72 | 8.67 | 30.37 | 1.52 |
| ss_cold | 3.41 | 14.54 | 49.31 | 1.34 |
| ss_cold_passives_low | 4.47 | 26.21 | 87.29 | 1.80 |

With one loop closed, its correction adds to its own node's conductance: 462 uS on V1 and 345 uS
on V2 at ss_cold, 578 and 415 uS at ss_cold_passives_low. The opened loop has a right-half-plane
pole when the product of the cross terms exceeds the product of the two diagonal terms:

| corner | cross terms, uS2 | V1 closed, V2 opened, uS2 | V2 closed, V1 opened, uS2 |
|---|---|---|---|
| tt | 263 | 717 | 1306 |
| ss_cold | 717 | 623 | 1180 |
| ss_cold_passives_low | 2288 | 1050 | 1862 |

This matches the bench at every corner: ss_cold shows the pole in V2 alone, ss_cold_passives_low
in both loops, and tt in neither.

The cross terms come from the tails of gm_res. Holding the replica bias line of a cell at AC
ground leaves its tails' whole common-mode transconductance: 184 uS for gf and 158 uS for gr at
ss_cold, 316 and 250 uS at ss_cold_passives_low. The replica cancels 73% of it in gf, whose loads
take 20% of their current from cmfb, and 90% in gr, where every load follows the replica but the
replica's change falls short of its 97.6% share of the current. The tails (MT1, MT2, 52.5/0.25 um)
are the device. At ss_cold_passives_low their drain sits 147 mV above ground against a saturation
voltage of 87 mV, because the lvt input pairs need about 0.69 V of gate drive at -40 C from a
common mode of 0.84 V, and their output conductance is 1.16 times their current per volt. The
common mode of the inputs moves the tails' drains and with them the tail current, and what the
replica does not cancel reaches the other node pair. The cross terms grow as the tails approach
triode, which is why the cold slow corners show the pole. Why low passives make them larger
still was not traced.

The differential offset that the held bit leaves on the nodes takes part. With the bit low, V1
sits 35 mV and V2 45 mV from balance at ss_cold (34 and 45 mV at ss_cold_passives_low), so one
tail of each cell is nearer triode than the other. With ideal currents that null both offsets
(a diagnostic copy only), the products become:

| corner | cross terms, uS2 | V1 closed, V2 opened, uS2 | V2 closed, V1 opened, uS2 |
|---|---|---|---|
| ss_cold, offsets nulled | 405 | 628 | 1209 |
| ss_cold_passives_low, offsets nulled | 1268 | 1048 | 1888 |

At ss_cold the balanced circuit has no pole, and the held bit's offset creates it. At
ss_cold_passives_low the V2 loop keeps its pole even when balanced. In operation the nodes swing
further than these offsets within every period, but the pole lies near 12 kHz, where the loops see
the nodes' average, and the average carries no differential offset. The bench measures at that
mean state. The average of the tails' incremental conductance over the swing is not the same as
its value at the mean, and no bench measures it. The same analysis on the schematic resonator with the bench's loads at ss_cold and code
50 gives 1290 against 703 and 1262, so the pole does not come from the extraction. The earlier
bench had no DAC on the nodes and left them balanced.

## Judgement

With the DAC balanced, the V2 loop at ss_cold_passives_low is the one opened loop left with a
real right-half-plane pole (-1462.5 at 10 Hz). Its Nyquist plot encircles -1 once
counter-clockwise, so the closed loop has no right-half-plane pole. Its common-mode step of 5 uA a
side settles in 19.3 ns with 0.87% overshoot, and 73.9 degrees are left at the unity crossing. The
closed loops are stable there. The hazard is that the two node pairs run away together in common
mode at this crossing if one loop loses its gain, for instance while a device of its error
amplifier is out of saturation during start-up.

The bench keeps refusing a margin for such a loop, because the phase at the crossing does not
measure the distance to instability of a loop whose own opened part is unstable.

## Attempts

The changes below were tried on copies of the extracted netlist at ss_cold_passives_low, with the
conductance matrix as the measure. No schematic size has changed, so the size table of the
resonator's layout is unchanged.

| change | cross terms, uS2 | V2 opened, V1 closed | V1 opened, V2 closed | common mode V1, V2 | verdict |
|---|---|---|---|---|---|
| as drawn | 2288 | 1050 | 1862 | 0.836, 0.860 V | pole in both |
| replica load MRP of both cells 6% narrower (38.5 um) | 455 | 1181 | 1664 | 0.865, 0.890 V | pole gone, V2 35 mV above vdd/2 |
| replica load MRP of gr alone 6% narrower | 934 | not run | not run | 0.866, 0.855 V | gf and gr share one cell |
| tails, replica tail and reference of gm_res twice as wide | 1414 | not run | not run | 0.836, 0.860 V | pole stays |
| the same, three times as wide | 1152 | 985 | 1823 | 0.836, 0.861 V | pole stays in V2 |
| the same, four times as wide | 1029 | 975 | 1818 | 0.836, 0.861 V | pole stays in V2 |
| the same, twice as wide and twice as long | 3613 | 1143 | 1913 | 0.836, 0.846 V | worse |
| 500 kohm from each node to vdd/2, ideal | 2285 | 2222 | 2709 | 0.836, 0.860 V | pole stays in V2 |

A narrower replica load removes the pole by making each cell's loads follow more than their share
of the tail's change, but it also makes them deliver more current at rest. At ss_cold_passives_low
it moves V2 35 mV above vdd/2. At ff_hot, in the operating point of the bench's circuit with both
loops closed, it moves V1 from 5.6 to 43 mV and V2 from 16.6 to 56 mV above vdd/2, past the
specification's 50 mV. Wider tails lower the saturation
voltage but leave the input pairs' and the replica's share of the cross terms, and longer tails
raise the reference's gate voltage and take the drains closer to triode. A resistive tie of the
nodes to vdd/2 raises their own conductance, but 500 kohm a side, not yet enough, would add about
0.004 to 1/Q at 50 MHz with 1.5 pF differential on each node, half the damping that the loop
filter has at tt.

A fix must cancel the common-mode change of the tails without moving the current at rest: a
replica whose change is scaled apart from its current, more headroom under the tails (input pairs
with less gate drive at -40 C), or common-mode sensing of V2 that includes V1. None was run.

## Fix

The bench holds the DAC at the loop's mean state, both switches of each pair on, instead of a held
bit. At ss_cold both loops then start near 0 degrees and keep 75.8 and 71.6 degrees, and the
cmfb_pm row holds at every sign-off corner. The V2 loop at ss_cold_passives_low keeps its pole,
which is judged above and stands on the pending list under crossed_corners. A circuit that removes
it needs one of the changes named under Attempts.
