# Spread of the resonator damping under mismatch

## Failure

Ten mismatch samples of the loop filter at tt, each trimmed to within 0.25 MHz of 50 MHz, gave 1/Q from -0.00087 to +0.00571 about a nominal of 0.00333 (Q = 300.3), with the lead set on the extraction (CC 2 x 2 um, MCFP and MCFN 0.55/2). One sample in ten has negative damping, and its ring would grow. The figures come from AC runs of the notch bench's trim deck of signoff/ridbp.toml on the extracted layout, with the kit's mismatch switched on and ngspice seeds 1 to 10. These are not the seeds of the project row ring_mismatch, whose samples are to be read from its own run.

| seed | code | Q |
|---|---|---|
| 1 | 106 | 615.1 |
| 2 | 99 | 622.2 |
| 3 | 101 | 252.7 |
| 4 | 105 | 282.7 |
| 5 | 103 | 854.2 |
| 6 | 93 | -1147.0 |
| 7 | 123 | 175.0 |
| 8 | 108 | 273.0 |
| 9 | 100 | 545.5 |
| 10 | 107 | 253.9 |

## Cause

The spread is not in qenh. On the resonator alone (the ring bench's trim deck of signoff/resonator.toml, extracted layout with the schematic's CC removed and MCFP, MCFN at 0.9/2), six samples at QEN = 8 and QEN = 0 gave a Q-enhancement share of -0.0090 to -0.0096 in 1/Q, while the unenhanced 1/Q ran from 0.0099 to 0.0144. The spread sits in the unenhanced resonator, that is in gf, gr, cmfb and their bias.

The damping follows the code that the trim search chooses: the sample trimmed to code 93 rings with negative damping and the one trimmed to 123 is the most damped. The code moves with the product of the gm of gf and gr, which moved by about 12% between samples, so the spread comes with the current or degeneration of gm_res. A smaller gm comes with less damping, which points to the tail current set by the small reference devices (MREF, 1.75/0.25) rather than to the resistors.

## Fix

None yet within the damping devices. Raising the nominal damping cannot cover the spread, because ff_hot, the most damped corner, would fall below Q = 200 before the worst sample turned positive. The next step is to find the device by running the samples with the mismatch of single cells held off, and to enlarge the reference of gm_res or the resonator outputs of the bias cell.
