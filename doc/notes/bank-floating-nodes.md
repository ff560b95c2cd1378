# Tuning bank nodes behind off switches

## Failure

The modulator bench's circuit at tt, run for 2248 cycles by `make spectrum` before the fix, gave 40.5 dB of SNDR in the band against 51.5 dB for the ideal loop on the same tone and record. Its in-band floor was about 10 dB above the ideal loop's from 48 to 50.5 MHz and 3 to 4 dB below it from 51 to 52 MHz, and the vertex of the noise density over 2 MHz lay near 50.8 MHz, about 1 MHz above the ideal loop's on the same analysis. The notch bench, an AC analysis at the operating point, put the resonance at -0.06% of fs/4.

## Cause

Each bank bit is a MIM capacitor from the resonator node to a switch node, with an NMOS switch from there to vss. The switch node of an off bit has no DC path but the switch's leakage. At the operating point that the AC trim uses it sits at 0 V. In a transient from zero supply it is carried up with the resonator node through the MIM capacitor, and a bank alone at code 81 held its off nodes at 0.80 to 0.82 V after 3 us. The switch's drain junction then has less capacitance than at 0 V, the series pair of MIM and junction loses capacitance, and the resonance in the transient lies above the trimmed one. The nodes leak back to 0 V only over milliseconds, so a chip would show the same drift after power-up.

## Fix

The tuning code is written after the supply has settled, from all ones, so that every switch is on while the nodes rise and each off node starts from 0 V, as at the operating point. The modulator and spectrum benches apply the code that way: the tuning pins follow the supply up, and the bits that are clear in the code fall 400 ns after the supply ramp ends. A bank alone, sequenced so with its nodes already at their common mode, left its off nodes at -29 mV after 3 us, the charge that the switch channel leaves behind. A weak pull-down on each switch node was considered and rejected: to keep the bank's loss below 1 uS at 50 MHz it would need more than 1 Gohm for each unit, which the kit's resistors cannot give in a sensible area.

A first sequence cleared the bits 20 ns after the supply ramp. The whole modulator at tt (schematic) showed that the bias and the common-mode loops bring V1 and V2 to their common mode only 150 to 300 ns after the ramp, so the off nodes still rose to 0.64 to 0.69 V with them, and the long records made with that sequence kept a notch about 1% high. The bits now clear 400 ns after the ramp.

The start-up order is stated in the README. The trim search and the ring bench start from the operating point and need no sequence.
