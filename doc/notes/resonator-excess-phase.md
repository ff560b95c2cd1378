# Resonator damping set by transconductor phase

## Failure

The first gm_res with NMOS cascodes gave a loop filter whose AC peak read Q = 13 at the typical corner. The real part of the V2 admittance at resonance was negative (-25 uS), so the resonator was growing, not lossy. A Q taken from the AC peak width alone had hidden the sign.

## Cause

Each transconductor contributes damping 1/Q of about its phase error at 50 MHz in radians, so the pair gf and gr contributes twice that, and a lag removes damping. The cascode node (input drain) of gm_res forms a pole near 1.2 GHz, a lag of 2.3 degrees, which is worth 1/Q = -0.08 for the pair gf and gr. Output resistance alone (about 1 Mohm differential for each cell) would give Q0 near 120, so phase dominates.

## Fix

A cap_mim_m3_1 capacitor across the source nodes of gm_res (CC, 6.7 um square, about 95 fF) adds a lead from the degeneration that cancels the cascode lag. At the typical corner gm_res keeps a residual lead of 0.15 degrees at 50 MHz and the unenhanced Q0 is 71. The lead scales with the degeneration resistance and the lag with the cascode transconductance, so the two do not track exactly over corners. The Q printed by the notch bench and the sign given by the ring bench at every corner are the checks.

That capacitor did not track the corners, and the resonator grew at ff_hot. It has since been replaced by gate capacitors from each input to the opposite source, with smaller tails, pair and cascodes (resonator-damping-corners.md).

The sign of the damping is read from the real part of the node admittance at resonance (a differential current injected into V2), not from the peak width.
