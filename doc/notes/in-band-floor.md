# In-band floor of the long record

## Failure

`make spectrum` at tt puts the in-band SNDR of the modulator on transistors 7.2 dB below the ideal
loop of H(z) = 1/(z^2 + 1) on the same tone and 2048-bit record (44.30 dB against 51.48 dB, schematic,
QEN = 8), against the aim of 3 dB. The tone lies within 0.15 dB of its signal-transfer value, the
notch within 0.1% of fs/4, and the floor that is left is flat over 47 to 52 MHz.

## Attempts

| attempt | change | SNDR at tt, dB | design note |
|---|---|---|---|
| first landing | | 40.46 | |
| 1 | DAC driven from two flops on complementary data, so that its intersymbol interference falls from 0.98% to 0.3% | 44.19 | Intersymbol interference of the DAC |
| 2 | gm_res scaled for linearity, compression at 200 mV from 2.4% to 0.75% | 44.33 | Linearity of gm_res |
| 3 | tuning code written after the resonator nodes settle, gm_in and gm_sum scaled | 44.30 | Tuning bank nodes behind off switches |

Each attempt removed a mechanism that a block bench had shown, and the first and third moved the
notch back to fs/4, but the floor did not fall below 44.2 dB after the first.

Two suspects outside the circuit were then ruled out:

| check | result |
|---|---|
| the deck of attempt 3 rerun with reltol = 1e-4 instead of ngspice's 1e-3, so that a floor of integration error would fall | 43.88 dB, no better (68 minutes of one core) |
| a one-bit loop in Python with the sampled loop response of the mapped coefficients (DELAY = 0.58) at the measured loop delay of 0.557 T | 52.26 dB against 52.29 dB at the design delay, so the delay error costs nothing |

The extracted resonator at QEN = 6 (Q = 121 at tt) later gave 42.67 dB in `make spectrum` at tt,
8.8 dB below the ideal loop.

## Against the model

The real-number model takes each block's figures from its own simulation at the corner. `make
spectrum RECORDS=...` judged the transistor records of commit a178670 (extraction, steps of up to
50 ps) again against the model on the same tone, level, phase and record, with the parameters of
commit 1967a30's block runs:

| corner | transistors, dB | model, dB | model above transistors, dB |
|---|---|---|---|
| tt | 45.06 | 47.91 | 2.85 |
| ss_cold | 40.90 | 47.47 | 6.57 |
| ff_hot | 47.21 | 46.35 | -0.86 |

One 2048-bit record is a loose measure. Twenty runs of the model at 20 input phases, without its
noise, gave 49.7 +- 2.0, 49.3 +- 2.3 and 49.1 +- 2.0 dB at tt, ss_cold and ff_hot, so the
transistors lie 2.3, 3.7 and 0.9 standard deviations below the model. These runs, and the model
runs of the table below, were made outside CI with the parameter files of model-bench runs on the
working tree between commits 0948f95 and e2d1ec2.

Three mechanisms were added to the model from block simulations to close the gap:

| attempt | mechanism | source | effect on the model |
|---|---|---|---|
| 4 | compression of the Q-enhancement pair, g L tanh(v / L), which lowers its negative conductance at swing | the pair at its code, describing function at 10 to 300 mV | L = 0.145 V at tt; the five-tone SNDR moved by less than 1 dB |
| 5 | the lag of gm_sum's output, a first-order pole of 0.41 ns at tt | AC from V1 and V2 to the comparator input | part of the model from its first run |
| 6 | the phase of gm_res against swing, which moves the damping with the signal | the same describing function, its phase | -0.17 to -0.30 degree at 10 to 200 mV at ss_cold; no change beyond the spread of the record |

Three checks then looked for the mechanism on the transistor records themselves:

| check | result |
|---|---|
| the comparator's decision at each edge against the sign of its input | no disagreement in 2046 cycles at ss_cold once the input is read 0.2 ns after the bench clock's edge, the clock buffer's delay; a model sampling that much later gave the same SNDR |
| the model's node equations evaluated on the transistors' V1, V2, bit and input, in-band residual over the signal | -52, -54 and -54 dB at node V1 and -60, -51 and -55 dB at V2 (tt, ss_cold, ff_hot), so the nodes follow the model to within the floor seen at ff_hot |
| the record split in halves | no settling trend; the excess noise lies within 0.5 MHz of fs/4, 3 to 4 dB in a 2 MHz band and 6 to 11 dB in the 1 MHz band |

The rise of the retimed bit lags its fall by 78, 122 and 63 ps at tt, ss_cold and ff_hot, but the
DAC takes the bit and its complement from two flops, and the dac_isi row holds what is left at 0.3%,
whose in-band ceiling is above 60 dB.

## Analysis

The excess noise, referred to the input, is about 380 nV/rtHz over the band, or 0.19% rms of full
scale in 1 MHz. ngspice's devices are silent in transient, so it is not device noise. The Q of the
loop filter (166 at QEN = 8) lifts the floor of the noise transfer function's zeros and raises the
ideal loop's in-band noise by about 1.1 dB, which leaves about 6 dB unexplained. The mechanism is
not isolated. The node residuals bound any error current into the resonator to about -51 dB of the
signal, and the comparator decides as its input says, so what is left lies in how the loop's own
quantisation noise is shaped near fs/4, that is in the depth of the notch at working swing. The
model places that notch from the measured resonance, Q and curves, and does not reproduce the
excess at ss_cold.

## Mechanism and fix

The design review of the drawn core and the model found the mechanism: the DAC's switch-driver
supply vh drooped with the recent transition density and recovered over many periods, so the
charge of each period depended on bits far in the past (design note Supply of the DAC's switch
drivers). Its in-band part, -53.9 dB at tt, is of the size of the node residuals above. A shunt
follower now holds vh, the dac_error row measures what is left at the loop's own bits (-81.5 dB at
worst against -53.9 dB before), and `make spectrum` at four input phases, judged by the
Hann-weighted routine, gives 53.97, 50.98 and 52.71 dB at tt, ss_cold and ff_hot against 55.00,
51.45 and 52.55 dB for the model without its noise on the same records. The transistors lie within
1.03 dB of the model at every corner, and the case is closed.
