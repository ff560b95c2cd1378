# Resonator damping on the extracted layout

## Failure

The first drawing of the scaled gm_res, with the schematic's lead (MCFP, MCFN 0.95/2 and CC 2.3 x 2.3 um), rang with Q = 88.0 at tt (code 113) and 72.0 at ss_cold (code 68). On the schematic the same lead gave 345 and 393 in the notch bench. Both extracted figures are from the trim search of the ring bench of signoff/resonator.toml on the extracted layout.

## Cause

The extraction puts 27.4 fF of wiring from sp to vss and 26.2 fF from sn to vss in each gm_res, 11 fF from each drain of the pair to its own source, and 3 to 5.5 fF from each input to both sources. A capacitance at the sources adds a lead to gm_res, as CC does, and the wiring adds about as much lead as CC itself. Deleting CC from the extracted netlist alone raised Q at tt from 88 to 272.

The lead of the source wiring follows the degeneration resistor and the gm of the pair, so like CC it is largest at ss_cold. The loop-filter benches of signoff/ridbp.toml damp V1 less than the ring bench of signoff/resonator.toml does, and the gap is widest at ss_cold. At the final sizes it is 0.0011 in 1/Q at tt, 0.0021 at ss_cold and 0.0003 at ff_hot (the two benches' figures below).

## Fix

The lead is set on the extraction. CC is the kit's smallest MIM, 2 x 2 um (the generator draws nothing smaller, and LVS refused a 1.1 um CC as 4 um2 against 1.21 um2). MCFP and MCFN are 0.55/2. CC stands at the end of the NMOS row beside the degeneration resistors, its top plate on sp in both gf and gr.

Figures of the loop filter at QEN = 8 on the extracted layout, from the notch bench of signoff/ridbp.toml:

| corner | code | notch error | Q |
|---|---|---|---|
| tt | 103 | -0.008% | 300.7 |
| ss_cold | 61 | +0.146% | 251.5 |
| ff_hot | 179 | +0.010% | 224.1 |

The ring bench of signoff/resonator.toml (resonator alone, V1 loaded with 300 kohm) gives code 114, Q = 225.1 and a decay of 24.96 dB at tt, code 69, Q = 164.8 and 33.94 dB at ss_cold, and code 193, Q = 210.6 and 26.51 dB at ff_hot.

## Attempts

Rows marked "ring deck" are the resonator alone (ring bench of signoff/resonator.toml, its trim deck at one code, re-trimmed where the resonance moved), with CC and the gate capacitors edited in the extraction of the layout drawn with CC at 2.3 um. Rows marked "loop deck" are the loop filter (the notch bench's trim deck) on a layout drawn at the sizes of the row. All at QEN = 8, Q at tt, ss_cold and ff_hot.

| CC | MCFP, MCFN | deck | Q |
|---|---|---|---|
| 2.3 um | 0.95/2 | ring deck | 88.0, 72.0 |
| none | 0.95/2 | ring deck | 272.0, 246.3, 205.2 |
| none | 0.90/2 | ring deck | 326.4, 295.1, 227.6 |
| none | 0.85/2 | ring deck | 408.1 at tt |
| 2.3 um | 0.42/2 | ring deck | 207.1, 149.4, 203.9 |
| 2.0 um | 0.50/2 | ring deck | 246.0, 177.8, 225.3 |
| 1.6 um | 0.60/2 | ring deck | 302.4, 221.1, 250.4 |
| 1.15 um | 0.78/2 | ring deck | 266.2, 211.5, 217.6, but below the kit's smallest MIM |
| 2.0 um, drawn | 0.42/2 | ring deck | 362.9, 237.9, 303.8 |
| 2.0 um, drawn | 0.42/2 | notch bench | 607.2 at tt (code 103, error +0.100%) |
| none, drawn | 1.0/2 | notch bench | 708.9 at ss_cold (code 60, error +0.125%), 244.5 at ff_hot (code 178, error -0.089%) |
| 2.0 um, drawn | 0.59/2 | loop deck | 261.0, 220.3, 204.3 |
| 2.0 um, drawn | 0.55/2 (the fix) | loop deck | 300.3, 250.5, 224.3 |

Without CC the ff_hot corner is the most damped and ss_cold the least in the loop filter, and the span of 1/Q over the corners was 0.0027. CC, whose lead leans toward ss_cold, brings the span down to 0.0011.
