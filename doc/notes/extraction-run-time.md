# Run time of the extracted modulator

## Failure

In sign-off the modulator bench on the extracted resonator did not finish within its 40 minutes
at any corner, while the same bench on the schematic took 15 minutes at tt.

## Cause

Magic writes every finger of a transistor and every unit of a MIM bank as a device of its own. The
resonator's extraction holds 1743 devices (1026 unit capacitors and 712 transistors) where the
schematic has about 60 calls with m and nf. The transient is pinned to its largest step, so the
time goes into evaluating the devices at each step.

## Fix

The command benches merge parallel devices of the extraction before they simulate it. Unit
capacitors of one bank bit become one call with m, as the schematic writes them. Transistor
fingers of one size, orientation and junction areas become one call with m, and with the kit's
mult set to the same count so that its mismatch spread is that of their total area. The merged
resonator holds 462 devices. The notch bench's resonance and Q at tt agree with the unmerged
extraction within 1e-9. The first 600 ns of the modulator bench at tt, in steps of 20 ps, took
18.1 minutes unmerged and 5.9 minutes merged on the same loaded machine.

A first merge also joined fingers drawn the other way round, with their drain and source junctions
exchanged. That moved the resonance by 0.063% at tt through the off banks, and fingers are now
merged only in one orientation. A merge of every finger into one device of the summed width with
nf set was also rejected: it moved the resonance by the same amount and Q from 166 to 160. The
kit's model computes a threshold shift from the width of the call, which nf does not divide.

The modulator bench also takes steps of up to 50 ps instead of 20 ps. Over its first 90 cycles
at tt the resonator nodes moved by 0.23 mV rms (of 42 mV rms) and no bit changed. With both
changes the modulator bench took 22 minutes at ss_cold and at ff_hot on a fully loaded machine,
trim search included.

The model's block runs then added about 2.5 minutes to the bench, and they now run alongside the
transient. The bench at tt took 23 minutes with steps of up to 50 ps on a loaded machine, and 12.5
minutes with steps of up to 100 ps on an idle one, which it now takes. Against the 50 ps run
(commit a56ef8c, both extracted) the 100 ps run moved the tone from its signal-transfer value from
0.114 to 0.135 dB and agreement_db from 0.022 to 0.044 dB, and left the common mode, power, loop
delay and run length as they were. `make spectrum` keeps steps of up to 50 ps, since its long
record of 2048 bits was taken so.
