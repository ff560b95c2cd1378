# Characterisation of the model

## Failures

The first fit of the resonator took each node's loss from the loop filter's AC response to the input, as a real coefficient beside the rates of gf and gr. At tt on the schematic it gave losses of +4.58e6 and -4.50e6 per second at V1 and V2, and a Q of 3661 from their sum, where the notch bench read 3562 at the same code. The two losses came out large and opposite, and on the extraction such a fit would be worse.

The first model bench on the extraction stopped in the curve runs with "unknown subckt" for gm_res, because the extracted resonator is one flat cell with no gm_res or qenh inside.

The first Q-enhancement curve read a negative conductance as negative and the fit refused it.

The model fault first tried was the DAC's V2 sources drawn at the wrong width, as 9 units like the V1 sources. On the model with the tt parameters, k2 scaled by 1.29, 0.5 or 2 moves the five-tone SNDR by less than 2 dB, and k1 by 0.78 or 1.29 by less than 3 dB, because the NTF zeros sit at the resonator's poles whatever the DAC weights are. The sndr row cannot catch such a slip.

## Cause

Near the resonance a phase of gf is indistinguishable from a loss at V2, since V1 leads V2 by 90 degrees there. The fit traded the one against the other. Only the sum of the node losses is observable, and the notch bench measures it as Q.

ngspice counts a voltage source's current from its positive pin through the source, so a pair that drives current out of a rising node reads as a positive conductance.

## Fix

The resonator's rates are fitted as complex coefficients whose magnitudes give gf/C, gr/C and gm_in/C. The node losses come from the Q that the trim measures at the chosen code, shared equally by the nodes, and gf and gr keep their fitted ratio with their product set by the measured resonance.

The model, modulator and spectrum benches list gm_res and qenh besides the drawn resonator, so that their curve runs take the leaves' schematics. The curves' shape comes from the schematic, while the resonance, Q and rates come from the extraction.

The Q-enhancement pair's conductance is read with the sign of the source current as ngspice counts it, and its curve is fitted as g L tanh(v / L). At tt it gives 7.3 uS and L = 0.145 V, so at the 150 mV peak of V2 the pair gives about 80% of its small-signal conductance.

The model fault is the DAC's reference diode drawn with one finger instead of two, which doubles every DAC current and so full scale. At tt it gives 39.6 to 42.4 dB against 51.3 to 54.6 dB (model bench on a patched copy, extracted resonator), and a notch at working swing of -0.68%.
