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
gave two that grew (-9.4 and -7.8 dB) and two that trimmed to code 255, the top of the bank. The
samples at QEN = 6 were not run.
