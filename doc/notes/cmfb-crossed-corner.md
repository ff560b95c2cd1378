# Common-mode loops at ss, -40 C with low passives

## Failure

At ss, 1.71 V, -40 C with low resistors and capacitors the trim search picks code 240, and with
QEN at 6 the return ratio of both common-mode loops starts at -180 degrees on the extraction, so
the cmfb bench gives no phase margin there. `signoff sim sweeps/crossed.toml cmfb --corner
ss_cold_passives_low,ff_hot_passives_high --samples 0 -j 2` on commit 683b495 gives:

| loop | return ratio at 10 Hz | opened loop's real pole | unity crossing | phase left at the crossing | encirclements of -1 |
|---|---|---|---|---|---|
| V1 | -4271 | about 6 kHz | 27.18 MHz | 78.75 deg | 1, counter-clockwise |
| V2 | -195 | about 96 kHz | 18.32 MHz | 73.66 deg | 1, counter-clockwise |

An earlier form of the bench, which held code 89 at every corner and built the resonator from its
schematic leaves, read 35 and 53 degrees here. Those figures belonged to the wrong code and are
withdrawn.

## Cause

Opening one loop leaves a positive common-mode path from V1 through gf to V2 and through gr back to
V1. The tails of gm_res (MT1, MT2) sit 60 mV above their saturation voltage at this corner, so the
input common mode moves their current, and the replica bias cancels only 73% of that change in gf
and 90% in gr. The product of the two cross conductances, 87 and 26 uS, exceeds what each node's
own conductance and the other loop's correction can hold. The design note Common-mode loops on the
extraction gives the conductance matrix, the tails' operating point and the attempts to remove the
pole.

## Judgement

The closed loops are stable at this crossing. Each opened loop has one right-half-plane pole, and
each Nyquist plot encircles -1 once counter-clockwise, which leaves the closed loop with none. A
common-mode current step of 5 uA into each side at code 240 and QEN 6, both loops closed, moves
V1 by 8.51 mV with 1.43% overshoot, settled within 2% in 18.1 ns, and V2 by 12.09 mV with 0.87%
overshoot, settled in 19.9 ns.

The same pole appears in the V2 loop at ss_cold, a sign-off corner (return ratio -1707 at 10 Hz),
so the cmfb_pm row stands on the pending list as well as this crossing.

## Fix

None yet. A narrower replica load in gm_res removes the pole but moves the common mode of V2 out of
its budget at ff_hot, and wider tails alone do not remove it. The crossing stands on the pending
list under crossed_corners.
