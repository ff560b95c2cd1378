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
ring notch --corner ss_cold_passives_low --samples 10 -j 3` on commit debcf9f, the symmetric drawing
(extracted resonator, the other blocks as schematics), give five that grow, and one whose notch the bank
cannot bring within 0.5% of fs/4. The same run at QEN = 5, in a copy outside the product, gives
three that grow.

| sample | code | notch error | ring decay, QEN = 6 | ring decay, QEN = 5 |
|---|---|---|---|---|
| nominal | 230 | -0.047% | 7.90 dB | 12.25 dB |
| 1 | 210 | -0.046% | 0.88 dB | 5.42 dB |
| 2 | 202 | -0.000% | -0.78 dB | 3.87 dB |
| 3 | 240 | +0.034% | 14.53 dB | 18.94 dB |
| 4 | 192 | -0.110% | 1.63 dB | 6.37 dB |
| 5 | 240 | +0.008% | -5.57 dB | -1.38 dB |
| 6 | 239 | +0.110% | -8.26 dB | -4.21 dB |
| 7 | 255 | +0.718% | 2.09 dB | 6.17 dB |
| 8 | 252 | -0.034% | -14.31 dB | -10.13 dB |
| 9 | 205 | -0.016% | -1.09 dB | 3.28 dB |
| 10 | 229 | -0.048% | 12.61 dB | 16.87 dB |

Over 200 periods a decay of 1 dB is 0.00018 in 1/Q, so the spread of 8.7 dB rms over the samples
is about 0.0016 rms in 1/Q, against about 0.0015 of damping in the nominal ring at this crossing.
One QEN code (about 0.0008 in 1/Q, 4.4 dB of decay) moves two samples across zero, and the worst
sample needs about four codes, which would take the loop filter's Q at tt from 119 to about 85.

Sample 8 was taken apart in copies of its deck, where raising a device's mult to 1e6 removes its
mismatch draw and keeps every other draw as it was. With no mismatch in the resonator its ring
decays by 12.66 dB, and with none in gf and gr alone by 8.55 dB, while the banks, cmfb and qenh
each move it by less than 3 dB. Within gf and gr, the devices of the bias mirror in 1.75 x 0.25 um
fingers (tails, replica tail and cascode bias reference) take it to +3.02 dB together, but each
alone by less than 2 dB, and the reference diodes of gf and gr alone (one finger each) to -9.00
dB. The damping follows the mirror ratios among the reference, the tails and the replica tail,
which set each cell's tail current and its loads' share of it. A fix needs those ratios drawn
from larger devices, for example several reference fingers fed by a larger bias branch, without
more drain capacitance on the source nodes (design note Compression of gm_res against its
common-mode transconductance).

No fix has been made. The crossing stands on the pending list under crossed_corners.
