# Trim range used up by the drawn wiring

## Failure

With the fixed capacitors at 28 um, the trim search on the extracted resonator chose code 37 at tt
and code 0 at ss_cold (ring bench of signoff/resonator.toml, extracted layout), against code 97 at
tt on the schematic. At ss_cold the resonance lay below 50 MHz with every tuning bit off, so the
notch could not be set there.

## Cause

The layout adds about 0.5 pF to each node. The extraction gave v1p 551 fF of wiring capacitance:
226 fF to the top-plate nodes of its bank (strips over the bottom plates and the switch wiring),
187 fF to vss (bottom plates, buses and tracks to the substrate) and 75 fF to v1n, which counts twice
for the differential mode. The V1 tracks also ran the whole width of the top channel, from the bank
on the left to the capacitors on the far right.

## Fix

The fixed capacitors of design/resonator.spice shrink from 28 um to 23 um (1.59 pF to 1.08 pF each,
0.51 pF less a side), which returns the trim codes near the schematic's. The V1 capacitors stand
beside the first bank, so the V1 tracks end at gr, and each node track runs between quiet tracks
(supplies and static codes) rather than beside its partner.

The ring bench of signoff/resonator.toml on the extracted layout then trims as follows.

| corner | code | Q | ring decay, dB |
|---|---|---|---|
| tt | 99 | 155 | 36.13 |
| ss_cold | 57 | 110.8 | 50.04 |
| ff_hot | 171 | 144.4 | 38.74 |

The capacitor change belongs with the resonator's layout key in signoff/ridbp.toml. On the schematic
alone the smaller capacitors raise every code. The notch bench of signoff/ridbp.toml at ff_hot then
finds code 0 at or above 100 MHz, the top of its coarse sweep, and stops there, while codes 192 and
255 resonate at 54.0 and 46.6 MHz.
