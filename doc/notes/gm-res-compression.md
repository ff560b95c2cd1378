# Large-signal compression of gm_res

## Failure

benches/compress.sp gives a Gm drop of 2.4% at 200 mV peak differential at the typical corner (2.7% at ss_cold, 2.3% at ff_hot), against an aim of 0.5%. The tails stay in saturation at every corner, so the drop is not a headroom failure.

## Cause

At 200 mV peak differential each input device carries a signal current of Gm times 200 mV, 94 uA peak, against a tail of 180 uA. The cubic term of the gate-source voltage of the pair then compresses the fundamental by about B vd^2 / (I0/Gm)^3, where B is near Vov/8. Reaching 0.5% needs about 250 uA in each tail, which the resonator current budget of 0.9 mA does not allow for two transconductors.

## Fix

None in this cut. The effect moves the resonance with signal level by about half the Gm drop at full scale and a quarter of that at -6 dBFS, and is left for the model to carry as a third-order term of the resonator transconductance.

The second attempt, with 1.6 times the tail current, is recorded in the note Linearity of gm_res.
