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

## Analysis

The excess noise, referred to the input, is about 380 nV/rtHz over the band, or 0.19% rms of full
scale in 1 MHz. ngspice's devices are silent in transient, so it is not device noise. The Q of the
loop filter (166 at QEN = 8) lifts the floor of the noise transfer function's zeros and raises the
ideal loop's in-band noise by about 1.1 dB, which leaves about 6 dB unexplained. The mechanism is
not isolated. The real-number model, with each block's figures from its own
bench, is the means to find it, because a mechanism that the model lacks shows as a difference
between the model's and the transistors' long records.
