# Resonator damping over the corners

## Failure

With the trim search run over 20 MHz to 100 MHz, the loop filter at the Q-enhancement code of the benches (QEN = 8) and the code chosen at each corner gave these figures in the first cut of gm_res:

| corner | code | notch error | Q | ring decay |
|---|---|---|---|---|
| tt | 84 | -0.064% | 252 | 22.4 dB |
| ss_cold | 35 | +0.134% | 21 | 81.9 dB |
| ff_hot | 167 | +0.015% | -66 | grows |

The notch held at every corner, but the resonator was heavily damped at ss_cold and grew at ff_hot, where the ring bench stopped because the envelope it takes as the kick already exceeded 10 mV. The specification's ring row failed at ff_hot, and the plan's Q of 200 or more at one code was met only at tt.

## Cause

The Q-enhancement pair tracks well. With QEN = 0 the loop filter gave Q = 17 at ss_cold and Q = -162 at ff_hot, so qenh adds about -0.010 to 1/Q at both corners. The unenhanced damping itself moved from +0.058 at ss_cold to -0.006 at ff_hot.

The damping follows the phase of gm_res at 50 MHz, taken with its outputs held at vdd/2 and its inputs driven from an ideal source (a lead adds damping). Each transconductor adds about its phase in radians to 1/Q, so the pair gf and gr adds twice that.

| corner | phase with CC | phase without CC | lead of CC |
|---|---|---|---|
| tt | +0.15 deg | -1.30 deg | 1.45 deg |
| ss_cold | +1.54 deg | -0.34 deg | 1.88 deg |
| ff_hot | -0.56 deg | -1.63 deg | 1.07 deg |

Two leads were spreading the phase, and both came from capacitance at the source nodes. A capacitance across the degeneration gives a lead that grows with the square of the resistance and with the gm of the pair, so the MIM capacitor CC (high at ss_cold, like the resistor) gave 1.76 times the lead at ss_cold that it gave at ff_hot. The tails (W = 144 um, L = 2 um) added the same kind of lead with their drain capacitance, and at ss_cold they ran 94 mV from triode, where their gate-drain capacitance rose to 120 fF against 43 fF at tt and 22 fF at ff_hot. With the tails cut to a quarter of their area and CC removed, the lag of the cell was -2.25, -2.17 and -2.27 degrees at tt, ss_cold and ff_hot. The lag of the pair (the current of its gate-source capacitance into the sources, the cascode node and the gate-drain capacitance of the input device) tracks the corners within 0.1 degree.

## Fix

The lead now comes from gate capacitors, and the parts that made the lag large are smaller.

| device | first cut | now | reason |
|---|---|---|---|
| tails MT1, MT2 | nfet_01v8 144/2, nf 24 | nfet_01v8 37.8/0.35, nf 18 | a quarter of the drain capacitance, and 77 mV from triode at ss_cold |
| reference MREF, MNB, replica tail MRT | L = 2 um | L = 0.35 um, fingers of 2.1 um like the tails | mirror ratio kept at 18 and 3 |
| pair M1, M2 | nfet_01v8_lvt 100/0.5 | nfet_01v8_lvt 50/0.35 | less gate-source capacitance, the largest lag |
| replica inputs MRIP, MRIN | 8.35/0.5 | 4.17/0.35 | same current density as the pair |
| cascodes MN1, MN2 | nfet_01v8_lvt 50/0.35 | nfet_01v8 10/0.15 | about 0.35 degree less lag at every corner |
| replica cascode MRN | nfet_01v8_lvt 16.7/0.35 | nfet_01v8 3.33/0.15 | matches the cascodes |
| cascode gate diode MD | nfet_01v8_lvt 1/2 | nfet_01v8 1/4 | holds the pair 0.135 V above saturation at ss_cold |
| lead | CC, cap_mim_m3_1 6.7 x 6.7 um across the sources | MCFP, MCFN, pfet_01v8 2.15/2, gate on one input, well, source and drain on the opposite source | a lead whose size follows the gate oxide |

The gate capacitors sit in accumulation (the gate is 0.55 to 0.7 V above the well), so their capacitance is close to the oxide capacitance, which is low at ss and high at ff. Their lead is 1.12 times the tt value at ss_cold and 0.84 times at ff_hot, against 1.24 and 0.73 for a MIM capacitor in the same place. The remaining ss_cold bias of the lead offsets the node losses, which are larger at ff_hot (about 0.008, 0.011 and 0.017 in 1/Q at ss_cold, tt and ff_hot, found as the unenhanced 1/Q less twice the phase of gm_res).

Figures with QEN = 8, from the notch and ring benches of signoff/ridbp.toml:

| corner | code | notch error | Q | ring decay | Q at QEN = 0 |
|---|---|---|---|---|---|
| tt | 81 | -0.057% | 549 | 10.2 dB | 86 |
| ss_cold | 39 | -0.020% | 379 | 14.8 dB | 76 |
| ff_hot | 158 | -0.109% | 235 | 23.7 dB | 74 |

Q-enhancement at QEN = 8 adds -0.0098, -0.0105 and -0.0092 to 1/Q at tt, ss_cold and ff_hot.

The other rows at the three corners (tt, ss_cold, ff_hot):

| bench | first cut | now |
|---|---|---|
| cmfb pm_deg, V1 loop | 57.8 at ff_hot | 64.4, 70.1, 58.6 |
| cmfb pm_deg, V2 loop | | 78.1, 81.8, 73.6 |
| im3 im3_dbc | | -47.3, -47.3, -47.3 |
| noise input_nv | 74.6, 75.4, 70.4 | 75.5, 75.9, 70.8 |
| compress gm_drop_pct | 2.4, 2.7, 2.3 | 2.44, 2.73, 2.46 |

The modulator bench at tt gives tone_error_db 0.09, max_run 7, power_mw 2.56 and cm_error_mv 1.5 and 15.9, with the loop delay measured at 0.557 T.

The noise rises by about 1% because the tails run at a higher W/L for their headroom. Each gm_res draws 375 uA at tt (396 uA before), and the resonator 0.77 mA at tt (0.81 mA before), 0.69 mA at ss_cold and 0.88 mA at ff_hot.

The cell was later scaled for linearity (note Linearity of gm_res), with 1.6 times the tail current and the devices of the signal path widened with it. Its wider loads lose more, most of all at ff_hot, and with the gate capacitors alone the notch bench gave Q = 461 at ss_cold against 210 at ff_hot (MCFP, MCFN 1.5/2). The lead is now split between MCFP, MCFN at 0.95/2 and CC, a cap_mim_m3_1 of 2.3 x 2.3 um across the sources, whose lead leans further toward ss_cold. The phase of gm_res at 50 MHz is then -0.07, +0.10 and -0.26 degree at tt, ss_cold and ff_hot.

Figures of the scaled cell with QEN = 8, from the notch and ring benches (schematic):

| corner | code | notch error | Q | ring decay |
|---|---|---|---|---|
| tt | 101 | +0.057% | 345 | 16.3 dB |
| ss_cold | 63 | +0.097% | 393 | 14.3 dB |
| ff_hot | 185 | -0.099% | 327 | 17.0 dB |

Each gm_res of the scaled cell draws 585 uA at tt, 547 uA at ss_cold and 631 uA at ff_hot.

On the extracted layout the source wiring adds a lead of about the size of CC, so the lead was set again there (note Resonator damping on the extracted layout). CC is now the kit's smallest MIM, 2 x 2 um, and MCFP, MCFN are 0.55/2. The schematic alone then carries less lead than the drawn cell, and the figures above hold only for the sizes they name.

## Hazards

The phase of gm_res depends on how far the input pair sits from triode. With the cascode gate diode at L = 2 um the pair kept only 31 mV at ss_cold, and the phase there fell by about 0.6 degree against a margin of 0.14 V (0.3 to 0.4 degree at tt and ff_hot). Any change to the cascode or its bias needs the phase checked at ss_cold again.

MPD, which feeds MD, runs in triode at every corner (before, it was at the edge of triode at tt and in triode at ff_hot), so the cascode gate is set by MD against a resistive source from vdd. The three corners include the supply extremes of the specification.

The balance of Q over the corners rests on the size of MCFP and MCFN and on the share of the lead that CC gives. In the scaled cell one step of 0.1 um in the width of MCFP and MCFN moves 1/Q by about 0.0012 at tt, and moving lead from them to CC raises 1/Q at ss_cold against ff_hot.

## Attempts

Phase is that of gm_res alone at 50 MHz (tt, ss_cold, ff_hot). Q is the notch bench's at QEN = 8.

| attempt | result |
|---|---|
| reference, tails and replica tail at L = 1 um, same W | phase -0.15, +0.66, -0.69 deg |
| the same at L = 0.5 um | phase -0.29, +0.27, -0.75 deg |
| tails twice as wide at L = 2 um | phase +0.99, +2.84, +0.05 deg, worse |
| tails a quarter of the area at L = 0.5 um, no CC | phase -2.25, -2.17, -2.27 deg, the lag tracks |
| ideal 100 fF from each input to the opposite cascode source, cascodes lvt 25/0.35 | lead 1.25, 1.37, 1.10 deg |
| MIM 5 um square in the same place, pair 70/0.35, cascodes nfet_01v8 15/0.15, MD at L = 2 um | Q -71, -65, -82, flat but growing, the pair 63 mV from triode at ss_cold |
| MIM 5.3 um square, pair 50/0.35, cascodes nfet_01v8 10/0.15, MD at L = 4 um | Q 665, 138, -984 |
| the same at QEN = 0 | Q 88, 56, 121 |
| pfet_01v8 in accumulation from each input to the opposite source, 2.4/2 | Q 219, 152, 153 |
| the same at 2.2/2 | Q 409, 239, 211 |
| schematic with tail fingers 6 um against a 2 um reference, 2.2/2 | tail current 194 uA instead of 165 uA, Q 299, 207, 182 |
| fingers matched, tails 36/0.5, 2.1/2 | Q 438, 274, 217, ring 12.7, 20.4, 25.7 dB, tails 59 mV from triode at ss_cold |
| tails 37.8/0.35, 2.15/2 (the fix) | Q 549, 379, 235, ring 10.2, 14.8, 23.7 dB |
