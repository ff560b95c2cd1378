# Common-mode loops at ss, -40 C with low passives

## Failure

`make crossed` stopped in the cmfb bench's post at ss, 1.71 V, -40 C with low resistors and
capacitors: the return ratio of both loops starts at -180 degrees, where the margin routine expects
a loop that starts near 0 degrees. At the other three crossings and the sign-off corners both loops
start near 0 degrees with 60 to 76 degrees of margin.

## Cause

Over frequency the return ratio rises from -180 degrees at 10 Hz to about -90 degrees near 1 MHz
(magnitude 1320 for V1 and 275 for V2 at low frequency). That is the shape of one right-half-plane
pole in the opened loop: with the V1 sense broken, the common mode of V1 and V2 has a positive
path of its own, most likely through gf and the replica bias of gr, which couple the two node
pairs. The device that sets it was not isolated. Read as such a loop, the phase at the unity
crossing is -145 degrees for V1 (63 MHz) and -127 degrees for V2 (48 MHz), which would leave 35
and 53 degrees against the specification's 55. A transient common-mode step of 5 uA into V1 at
this crossing settled back to its operating point, so the closed loop is stable there.

## Fix

None yet. The crossing stands on the pending list under crossed_corners with these figures.
