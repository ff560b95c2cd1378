# Operating point lost at ss_cold through one qenh leg

## Failure

At ss_cold every bench that holds qenh (the loop-filter benches notch and ring, cmfb and noise) found no operating point. Gmin stepping, source stepping and the transient operating point all failed, and every node of the circuit ended as NaN. The same cells without qenh converged, and so did qenh at ss with the temperature at -20 C. A temperature sweep of qenh alone broke between -20.04 C and -20.06 C.

## Cause

The kit model of nfet_01v8 at exactly W = 0.42 um and L = 20 um returns NaN at the ss corner below about -20 C whenever its drain-source voltage is below a few hundred millivolts, zero included. A single such device with all four terminals held by voltage sources fails in the same way, while W = 0.42 um with L = 10 um, W = 0.5 um or 0.84 um with L = 20 um, and every other geometry in the resonator, bias, dac, gm_sum and strongarm cells evaluate normally at Vds = 0 at all three corners. The least leg of the Q-enhancement code (ML0) had that geometry. The solver starts from zero volts on every node, so the first evaluation was already NaN, whatever the code.

The circuit itself has a valid DC state at ss_cold. With the leg replaced, the operating point converges by dynamic gmin stepping, and every transistor that carries current in gm_in, gm_res, cmfb and qenh is in saturation, except the source MPD of the cascode gate in gm_res, which runs in triode (resonator-damping-corners.md). The thinnest margins (drain-source voltage above the saturation voltage) at ss_cold are these:

| device | margin |
|---|---|
| qenh tails | 74 mV |
| gm_res replica tail | 75 mV |
| cmfb tails | 77 mV |
| gm_res tails | 77 mV |
| gm_in CMFB tails | 102 mV |

## Fix

The least leg is now two nfet_01v8 of W = 0.42 um and L = 10 um in series (ML0 and ML0B), which keep its W/L and its current within about 10% of the single device. No convergence option, .nodeset or .ic was added.
