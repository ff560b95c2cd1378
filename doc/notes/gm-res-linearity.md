# Linearity of gm_res

## Failure

The landed gm_res lost 2.44%, 2.73% and 2.46% of its Gm at 200 mV peak differential (compress bench at tt, ss_cold and ff_hot, schematic) against the project's 0.5%. The first attempt is in the note Large-signal compression of gm_res. A cubic term of this size in both resonator couplings costs in-band SNDR, because it mixes the shaped quantisation noise that carries most of the swing on V1 and V2 into the band.

## Cause

Three mechanisms set the drop. They were separated with a copy of the compress bench whose gm_res sizes are parameters, run on the schematic at each corner.

The pair carries a signal current of 0.56 of its tail at 200 mV, and it runs in moderate inversion (gm/Id of 17 per volt at tt), so its cubic term is close to that of weak inversion. The drop falls as the square of the tail current at a given Gm.

The sources follow the inputs by about 90 mV peak at 200 mV, while the cascodes hold the drains still. A pair that sits less than about 0.2 V above saturation compresses on every positive peak. With the tails doubled and the pair unchanged the pair sat 94 mV above saturation at tt and the drop was still 1.67%.

At ss_cold the source nodes sit only 0.17 to 0.21 V above vss (a pair Vgs of 0.64 to 0.69 V from a common mode of 0.855 V), and the same 90 mV swing takes the tails to the edge of triode on every negative peak. Their output conductance rises there, which expands the Gm. A cell that expanded by 0.15% at ss_cold with its transistor tails compressed by 0.29% with ideal tails in their place. The expansion grows with the tail current at a given tail width, and it appears at ss_cold alone, so it cannot be left to cancel the compression of the pair. Wider tails stay out of triode, but their drain capacitance at the sources adds a phase lead that is largest at ss_cold and smallest at ff_hot. The cells that came within 0.5% at all three corners moved the phase of gm_res at 50 MHz by 0.4 to 0.55 degree from tt to each of ss_cold and ff_hot, against 0.15 to 0.17 degree in the landed cell. The damping follows that phase (note Resonator damping over the corners), and one QEN code cannot hold Q between 200 and infinity over such a spread.

## Fix

The tails carry 1.6 times the first cut's current at a density that keeps them as far from triode at ss_cold as before, and the degeneration grows with them to hold the Gm. The loads, cascodes and replica scale with the current. The lead is split between the gate capacitors and a MIM capacitor across the sources, so that the damping can be set flat over the corners (note Resonator damping over the corners).

| device | first cut | now | reason |
|---|---|---|---|
| tails MT1, MT2 | nfet_01v8 37.8/0.35, nf 18 | nfet_01v8 52.5/0.25, nf 30 | 1.6 times the current, 79 mV from triode at ss_cold |
| reference MREF, MNB | 2.1/0.35 | 1.75/0.25 | fingers matched to the tails |
| pair M1, M2 | nfet_01v8_lvt 50/0.35, nf 10 | nfet_01v8_lvt 75/0.35, nf 15 | same current density |
| degeneration RSA, RSB | res_high_po_1p41, L = 1.58 | L = 2.0 | Gm 7% above the first cut, trim codes still mid-bank |
| cascodes MN1, MN2 | nfet_01v8 10/0.15, nf 2 | nfet_01v8 16.8/0.15, nf 4 | same current density |
| loads MPFP, MPFN and MPCP, MPCN | 96/1 and 24/1 | 160/1 and 40/1 | same density, 80% replica share kept |
| load cascodes MCP, MCN | 60/1 | 150/1.5 | output resistance at the larger current |
| replica tail MRT | 6.3/0.35, nf 3 (one sixth) | 10.5/0.25, nf 6 (one fifth) | load ratio in whole fingers |
| replica MRIP, MRIN, MRN, MRC, MRP | 4.17, 4.17, 3.33, 10/1, 20/1 | 7.5, 7.5, 3.36, 30/1.5, 41/1 | scaled, MRP trimmed (note Common mode of V2) |
| lead | MCFP, MCFN 2.15/2 | MCFP, MCFN 0.95/2 and CC, cap_mim_m3_1 2.3 x 2.3 um, later 0.55/2 and 2 x 2 um on the extracted layout | flat damping |

Figures of the compress bench on the schematic, with the drop at 100 mV now printed beside the drop at 200 mV:

| corner | Gm, first cut | Gm, now | drop at 100 mV | drop at 200 mV, first cut | drop at 200 mV, now |
|---|---|---|---|---|---|
| tt | 447.5 uS | 479.4 uS | 0.165% | 2.44% | 0.746% |
| ss_cold | 436.7 uS | 475.3 uS | -0.012% | 2.73% | 0.087% |
| ff_hot | 475.7 uS | 512.5 uS | 0.186% | 2.46% | 0.807% |

Operating point of gm_res at the compress bench's bias, inputs and outputs at vdd/2 (schematic):

| quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| tail current | 257 uA | 241 uA | 277 uA |
| supply current of one cell, replica-biased loads | 585 uA | 547 uA | 631 uA |
| tail drain above saturation | 151 mV | 79 mV | 218 mV |
| pair drain above saturation | 166 mV | 130 mV | 195 mV |
| cascode drain above saturation | 278 mV | 400 mV | 176 mV |
| pair Vgs | 0.650 V | 0.694 V | 0.614 V |
| phase of gm_res at 50 MHz | -0.068 deg | +0.101 deg | -0.260 deg |

Each gm_res draws 585 uA at tt against 375 uA before, so gf and gr together add 0.42 mA (0.76 mW at 1.8 V). The modulator bench at tt gives power_mw 3.37 against 2.56 before (schematic). The cmfb tails rose from 20 to 30 uA each to hold the V2 loop's phase margin with the wider gf loads.

The noise bench's estimate from .noise rises from 75.5, 75.9 and 70.8 to 99.1, 97.2 and 92.6 nV/rtHz at the input (tt, ss_cold, ff_hot, schematic), because the noise of the tails and loads grows with their current at the same Gm. The tail noise reaches the outputs almost whole, since the source nodes are held at a low impedance by the pair, and the tails cannot run at a larger overdrive for less noise without losing their margin at ss_cold. At -6 dBFS this is about 57 dB of thermal SNR in the 1 MHz band, against about 59.5 dB before.

The drop at 200 mV is still above 0.5% at tt and ff_hot. At ss_cold the tails reach triode on the negative peaks, as the margin table shows, so the tail current cannot rise further at this width without the Gm expanding there.

## Hazards

The larger loads lower the unenhanced Q, and with it the reach of the planted qenh faults. With the scaled cell the shorted qenh degeneration gives a ring decay of +1.82 dB at tt and -3.11 dB at ss_cold, and the qen3 leg drawn ten times too wide gives -36.1 dB at tt (ring bench on a patched copy, schematic). The ring row still catches both, the first at ss_cold alone.

The tails run 79 mV from triode at ss_cold, less than the 90 mV swing of the sources at 200 mV. A larger tail current, a narrower tail or a higher pair Vgs at ss_cold turns the compression there into expansion, and a negative drop fails the row as a large one does.

## Attempts

Drop at 200 mV and phase spread from the parametrised copy of the compress bench (schematic). The spread is the phase of gm_res at 50 MHz at ss_cold and at ff_hot less that at tt. The cascode gate comes from MD, or from a source 1.3 V above the source midpoint where the pair margin was being separated from the rest.

| attempt | cascode gate | drop at 200 mV, ss_cold, tt, ff_hot | phase spread |
|---|---|---|---|
| first cut | MD | 2.73, 2.44, 2.46% | +0.15, -0.17 deg |
| 36 tail fingers of 2.1/0.35, pair 50/0.35, RS L = 2.0 | MD | tt 1.67%, pair 94 mV from triode | |
| the same | source | -2.01, 0.12% | tails 47 mV from triode at ss_cold |
| 36 fingers of 4.2/0.35, pair 200/0.35, RS L = 2.2 | source | -0.15, 0.29, 0.40% | +0.48, -0.49 deg |
| the same with ideal tails | source | ss_cold 0.29% | |
| 36 fingers of 4.2/0.25, pair 300/0.35, RS L = 2.4 | source | 0.06, 0.30, 0.38% | +0.49, -0.55 deg |
| 36 fingers of 4.2/0.25, pair 150/0.35, RS L = 2.2 | source | 0.01, 0.36, 0.46% | +0.38, -0.42 deg |
| 36 fingers of 3.15/0.25, pair 120/0.35, scaled loads | MD | 0.00, 0.46, 0.53% | +0.25, -0.31 deg |
| 36 fingers of 1.75/0.25, pair 90/0.35, scaled loads | MD | -0.74, 0.44, 0.58% | +0.16, -0.24 deg |
| 36 fingers of 1.4/0.25, pair 80/0.35 | source | -1.31, 0.32, 0.58% | +0.18, -0.24 deg |
| 30 fingers of 2.1/0.35, pair 100/0.35, pair body on its source | source | 0.35, 0.77, 0.92% | +0.22, -0.21 deg |
| 30 fingers of 1.75/0.18, pair 75/0.35, scaled loads | MD | 1.27, 1.24, 1.50%, tails 18% below the ratio | +0.15, -0.24 deg |
| 27 fingers of 2.1/0.35, pair 75/0.35 | source | 0.16, 0.76, 0.89% | +0.24, -0.24 deg |
| 30 fingers of 1.75/0.25, pair 75/0.35, scaled loads (the fix) | MD | 0.09, 0.75, 0.81% | +0.14, -0.19 deg |

Q of the notch bench at QEN = 8 for the fixed sizes, as the lead was set (schematic):

| lead | tt | ss_cold | ff_hot |
|---|---|---|---|
| MCFP, MCFN 1.8/2 | 149 | 165 | 126 |
| 1.45/2 | 409 | | |
| 1.5/2 | | 461 | 210 |
| 1.5/2, load cascodes 150/1.5 | | 1039 | 276 |
| 0.95/2 with CC 2.3 x 2.3 um | 338 | 299 | 291 |
| the same with the cmfb and replica changes of the note Common mode of V2 | 345 | 393 | 327 |

The third attempt, with 1.25 times the current in wider tails, is recorded in the note Compression of gm_res against its common-mode transconductance.
