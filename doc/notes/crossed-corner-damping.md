# Damping at the crossed corners

## Failure

`make crossed` at QEN = 8 put the loop filter's Q at -3312 at ss, 1.71 V and -40 C with low
resistors and capacitors (code 240), so the resonator was slightly undamped, and the ring bench
there gave a decay of -1.51 dB over 200 periods: the ring grew. With high passives at ff, 1.71 V
and 85 C the Q fell to 90.9 (code 17). At ff_cold and ss_hot it read 105.4 and 232.7. All figures
come from the notch and ring benches on the extraction.

## Cause

The damping of the resonator is set by the lead across the gm_res degeneration, which grows with
the resistance of res_high_po and with the capacitance that carries it (a MIM capacitor and two
gate capacitors). Low passives shrink the lead and Q-enhancement then exceeds the losses. High
passives do the opposite. The sign-off corners pair ss with high passives at ss_cold and ff with
low passives at ff_hot, so they never showed the crossing.

## Fix

The Q-enhancement code is 6 at every corner. AC runs of the trim deck at each crossing gave these
figures for 1/Q against the code (extracted):

| QEN | ss_cold_passives_low, code 240 | ff_hot_passives_high, code 17 | tt, code 89 |
|---|---|---|---|
| 4 | 0.00361 | 0.01475 | 0.00989 |
| 5 | 0.00292 | 0.01384 | 0.00908 |
| 6 | 0.00210 | 0.01305 | 0.00826 |
| 8 | -0.00030 | 0.01100 | 0.00603 |

Each code adds about -0.0008 to 1/Q. Code 6 leaves 0.0021 of damping at the least damped
crossing, against a mismatch spread of about 0.002 in 1/Q at tt (design note on the resonator's
mismatch spread). Q at tt falls from 166 to 121, which costs about 0.5 dB of in-band noise in an
ideal loop of the same Q.

Mismatch at the crossings is not part of sign-off. Ten samples at ss_cold_passives_low with QEN = 8
gave two that grew (-9.4 and -7.8 dB) and two that trimmed to code 255, the top of the bank.

## Second failure

Ten mismatch samples at ss_cold_passives_low with QEN = 6, from `signoff sim sweeps/crossed.toml
ring --corner ss_cold_passives_low --samples 10 -j 2 --out build/sim-ring-mismatch` on commit
7e52b4b (extracted resonator), still give three that grow, and two that the trim search cannot
bring to 50 MHz:

| sample | code | resonance at code 255, MHz | decay, dB |
|---|---|---|---|
| nominal | 240 | 48.61 | 11.84 |
| 1 | 223 | 47.03 | -26.39 |
| 2 | 249 | 49.51 | 28.83 |
| 3 | 255 | 51.43 | 6.48 |
| 4 | 204 | 45.25 | -1.76 |
| 5 | 210 | 45.85 | -5.81 |
| 6 | none | 56.32 | no value, the fine sweep's peak lies at its 53 MHz edge |
| 7 | 230 | 47.66 | 32.72 |
| 8 | 255 | 50.41 | 9.69 |
| 9 | none | 53.17 | no value, the fine sweep's peak lies at its 53 MHz edge |
| 10 | 239 | 48.57 | 12.96 |

The resonance at code 0 runs from 86.6 to 107.8 MHz over the samples against 92.9 MHz for the
nominal, so mismatch moves the product of the gm of gf and gr by about 55% from end to end here,
where the design note on the resonator's mismatch spread found about 12% at tt. The samples that
grow are the three that trim to the lowest codes (204, 210 and 223), that is those with the
smallest gm, as at tt. Two samples need more than the bank's full span. At this crossing the
trim range and the damping both fail under mismatch with QEN = 6. The pattern points where that
note points, to the spread of the gm_res tail current set by its small reference devices, which
was not isolated here either.

No fix has been made. The crossing stands on the pending list under crossed_corners.
