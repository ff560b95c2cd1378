# Resonator damping over the corners

## Failure

With the trim search run over 20 MHz to 100 MHz, the loop filter at the Q-enhancement code of the benches (QEN = 8) and the code chosen at each corner gives these figures:

| corner | code | notch error | Q | ring decay |
|---|---|---|---|---|
| tt | 84 | -0.064% | 252 | 22.4 dB |
| ss_cold | 35 | +0.134% | 21 | 81.9 dB |
| ff_hot | 167 | +0.015% | -66 | grows |

The notch holds at every corner, but the resonator is heavily damped at ss_cold and grows at ff_hot, where the ring bench stops because the envelope it takes as the kick already exceeds 10 mV. The specification's ring row is not met at ff_hot, and the plan's Q of 200 or more at one code is met only at tt.

## Cause

The Q-enhancement pair tracks well. With QEN = 0 the loop filter gives Q = 17 at ss_cold and Q = -162 at ff_hot, so qenh adds about -0.010 to 1/Q at both corners. The unenhanced damping itself moves from +0.058 at ss_cold to -0.006 at ff_hot.

The damping follows the phase of gm_res at 50 MHz, taken with its outputs held at vdd/2 and its inputs driven from an ideal source (a lead adds damping):

| corner | phase with CC | phase without CC | lead of CC |
|---|---|---|---|
| tt | +0.15 deg | -1.30 deg | 1.45 deg |
| ss_cold | +1.54 deg | -0.34 deg | 1.88 deg |
| ff_hot | -0.56 deg | -1.63 deg | 1.07 deg |

Each transconductor adds about twice its phase (in radians) to 1/Q, so the spread of 2.1 degrees per cell between ss_cold and ff_hot accounts for the spread of damping. The lead of CC (a MIM capacitor across the poly degeneration) moves by 0.8 degrees with the resistor corner and temperature, and the lag of the cell without CC moves by 1.3 degrees. The lag is not mainly the NMOS cascode node. Replacing the cascodes with nfet_01v8 of L = 0.15 um shifted the phase by about +0.35 degrees at every corner and left the spread at 2.0 degrees. The drain junctions of the tails account for only about 0.2 degrees.

## Fix

None in this cut. Holding Q above 200 at one code needs the phase of gm_res held within about 0.15 degrees over the corners, so the element that sets the lead must track whatever sets the lag, or both must be made small. The source of the varying lag must be found first.
