# Common-mode loops at ss, -40 C with low passives

## Failure

At ss, 1.71 V, -40 C with low resistors and capacitors the trim search picks code 230 on the
symmetric drawing, and with QEN at 6 the return ratio of the V2 common-mode loop starts at -180
degrees on the extraction, so the cmfb bench gives it no phase margin. `signoff sim
sweeps/crossed.toml cmfb notch --corner ss_cold_passives_low,ff_hot_passives_high,ff_cold,ss_hot
--samples 0 -j 2` on commit 71a7026 gives, with the DAC held at the loop's mean state:

| loop | return ratio at 10 Hz | unity crossing | phase left at the crossing | encirclements of -1 | margin |
|---|---|---|---|---|---|
| V1 | +371.1 | 27.48 MHz | 77.70 deg | 0 | 77.70 deg |
| V2 | -1462.5 | 18.25 MHz | 73.91 deg | 1, counter-clockwise | none given |

With the bit held low, as the bench first did, both loops started at -180 degrees here (-4271 and
-195 at 10 Hz on commit 683b495). An earlier form of the bench, which held code 89 at every corner
and built the resonator from its schematic leaves, read 35 and 53 degrees. Those figures belonged
to the wrong code and are withdrawn.

## Cause

Opening one loop leaves a positive common-mode path from V1 through gf to V2 and through gr back to
V1. The tails of gm_res (MT1, MT2) sit 60 mV above their saturation voltage at this corner, so the
input common mode moves their current, and the replica bias cancels only 73% of that change in gf
and 90% in gr. The product of the two cross conductances exceeds what V2's own conductance and the
V1 loop's correction can hold. The design note Common-mode loops on the extraction gives the
conductance matrix, the tails' operating point and the attempts to remove the pole.

## Judgement

The closed loops are stable at this crossing. The opened V2 loop has one right-half-plane pole,
and its Nyquist plot encircles -1 once counter-clockwise, which leaves the closed loop with none. A
common-mode current step of 5 uA into each side at code 230 and QEN 6, both loops closed, moves
V1 by 8.34 mV with 1.45% overshoot, settled within 2% in 14.5 ns, and V2 by 11.80 mV with 0.87%
overshoot, settled in 19.3 ns.

## Fix

None yet. A narrower replica load in gm_res removes the pole but moves the common mode of V2 out of
its budget at ff_hot, and wider tails alone do not remove it. The crossing stands on the pending
list under crossed_corners.
