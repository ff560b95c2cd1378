# Supply of the DAC's switch drivers

## Failure

Long transistor records of the whole modulator at four input phases (extracted resonator, -6 dBFS,
2048 bits after 200 of settling) gave 46.1, 45.4 and 45.7 dB in the 1 MHz band at ss_cold, tt and
ff_hot, where the ideal loop gives 52.5 dB and the model without its noise 52.4, 54.4 and 52.7 dB on
the same tone and phases. The excess noise sat within 0.5 MHz of fs/4 and did not follow the
signal (in-band noise of -56.0 dB at -6 dBFS and -55.3 dB at -16 dBFS on one phase at ss_cold), so
it was an additive floor. These records come from the design review of the drawn core and the
model.

The DAC alone, driven through the two retiming flops by the loop's own bits, showed it. After a
constant, every linear term of the bit over eight periods and every transition term over seven are
removed from the charge that each period delivers, what is left is 1.42% rms of the charge of one
bit value at tt, and its in-band part is -53.9 dB on the scale of the bitstream's in-band noise
(dac_error bench, DAC as first drawn). The switch-driver supply vh averaged 1.19 V in operation,
against its operating point of 1.38 V, and moved by 59 mV rms. The dac_isi row, which fits one
period of memory on a pseudo-random stream, read -0.3% and could not see it.

## Cause

vh was the top of a resistor string fed by 5 uA, about 100 kohm with 0.45 pF of MIM. Each driver
edge charges a switch gate from vh, about 20 fC, so vh fell with the number of recent transitions
and recovered over many periods. The on switch follows its gate, so the tail node cs1 moved with
vh, and the charge that cs1 gave up or took at each transition depended on bits far in the past.
That error is not a linear function of the bit stream, so the loop does not shape it, and it enters
at V1 beside the input.

## Fix

vh is now held by a shunt follower. A PMOS source follower (MSH, 16 fingers at L = 0.5 um) sinks the
80 uA that MPS feeds into vh, so the node sees about 1.4 kohm and recovers from a driver edge with a
time constant of about 0.6 ns on its 0.45 pF, well within a period. The follower's gate vg comes
from a replica finger (MRD) at the same current density, hung from the old string, whose top is
now the reference vr, so vh follows vr within 30 mV at every corner. vg carries 0.2 pF of MIM so
that the follower's gate-source capacitance does not couple the edges of vh onto it. The drivers,
their make-before-break pull-downs and the two flops are unchanged.

| figure | DAC as first drawn | shunt follower |
|---|---|---|
| dac_error at tt, V1 and V2, dB | -53.9, -53.8 | -95.9, -95.9 |
| dac_error at ss_cold, V1 and V2, dB | -54.7, -54.5 | -97.3, -97.3 |
| dac_error at ff_hot, V1 and V2, dB | not run | -81.5, -81.6 |
| residue after the fit at tt, % of one bit value | 1.42 | 0.015 |
| vh at tt, mean, V | 1.188 | 1.355 |
| vh at tt, rms movement in operation, mV | 59.1 | 6.2 |
| dac_isi at tt, % | -0.28 | -0.18 |
| power of the modulator at tt, mW | 3.65 | 3.79 |

The dac_error figures of the shunt follower come from the clean-clone sign-off run on commit
96dbaea, those as first drawn from the same bench on commit c4ec692, and the power and dac_isi from
the modulator and dac_isi benches, all on the schematic of the DAC. The rms movement of vh with the fix is the droop within each
period, which the next edge no longer sees. A copy of the pseudo-random dac_isi deck at ss_cold,
run outside the product, gave a residue of 1.25% as first drawn, 0.029% with the follower and no
capacitor on vg, and 0.018% with it, with vh just before each edge moving by 31.5, 1.06 and 0.07 mV
rms. The follower adds about 85 uA, 0.14 mW at tt.

With the follower, `make spectrum` at four input phases gives 53.97, 50.98 and 52.71 dB at tt,
ss_cold and ff_hot against 55.00, 51.45 and 52.55 dB for the model without its noise on the same
records (README, section Long records).
