# ridbp

ridbp is a second-order continuous-time bandpass sigma-delta modulator for the IF strip of a SKY130
receiver. It samples at 200 MHz, places its noise notch at fs/4 = 50 MHz, and turns the band from
49.5 to 50.5 MHz into a one-bit stream. Full scale is 200 mV peak differential at the input, and the
specification asks for 46 dB SNDR in the 1 MHz band at -6 dBFS.

The loop filter is a gm-C resonator mapped from the discrete prototype H(z) = 1/(z^2 + 1) by
impulse-invariant mapping with NRZ feedback. The loop delay of the retiming flop is absorbed into
the DAC weights instead of a delay line, and a direct path from the retimed bit into the summer
cancels the residue that a delayed NRZ pulse leaves at the first sample, so the sampled loop equals
the prototype at every sample (Sobot, "Design Methodology for Continuous-Time Bandpass Sigma-Delta
Modulators", sections 3.1.2, 3.2.1 and 3.5).

## Block diagram

```
 inp, inn                  tune[7:0] on both nodes       qen[3:0]
    |                                                        |
  gm_in -----> V1 -------- gf --------> V2 <--------------- qenh
               ^ <-------- gr --------- |
               |                        |
             DAC k1                   DAC k2 <------------------------+
               ^                                                      |
               +------------------------------------------------------+
                                                                      |
  V1 + V2 ---> gm_sum ---> StrongARM ---> SR latch ---> flop ---------+--> bit
                 ^         rising clk           |       falling clk   |
                 |                              +-----> flop ---------+--> bitb, to the DAC
                 +---------- direct path, weight -p1 <----------------+
```

The SR latch's two outputs are retimed in two kit flops of the same kind, and the DAC's two switch
drivers take b and its complement from them, so that both edges of the bit leave the same charge in
the resonator. The drivers pull the switch gates up to vh, about 1.35 V, which keeps the on switch
saturated. A PMOS shunt follower at 80 uA holds vh at a replica of that level and recovers from each
driver edge within a period, so the charge that a period delivers does not depend on earlier bits
(design note Supply of the DAC's switch drivers).

| block | cell | file |
|---|---|---|
| input transconductor | gm_in | design/gm_in.sch |
| resonator | resonator (gm_res twice, cmfb, qenh, capbank twice, fixed MIM), drawn | design/resonator.spice, layout/resonator.tcl |
| DAC | dac | design/dac.sch |
| summing transconductors | gm_sum | design/gm_sum.sch |
| comparator | strongarm, srlatch, kit dfxtp_1 | design/strongarm.sch, design/srlatch.sch |
| bias | bias | design/bias.sch |
| top level | ridbp, with loopfilter (bias, gm_in, resonator, dac, gm_sum) that the loop-filter benches share | design/ridbp.spice |

## Results

The tables below come from the clean-clone `.ci/run` on commit 781f317, with an empty HOME, which
ran `signoff run signoff/ridbp.toml` and `signoff run signoff/resonator.toml`. Rows marked extracted
hold the drawn resonator's extraction with the other blocks as schematics, rows marked schematic
hold only schematics, and rows marked model come from the real-number model with its parameters
from block simulations at the same corner. The margin is the distance from the worst corner to the
limit. The input-referred noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The same run on a clean clone of commit 91f61bf
gave every figure of these tables again, and doc/datasheet.md gives that run as a datasheet.

| row | limit | tt | ss_cold | ff_hot | margin | source |
|---|---|---|---|---|---|---|
| notch offset from fs/4, % (code) | -0.5 to 0.5 | -0.105 (80) | -0.151 (42) | +0.022 (152) | 0.35 | extracted |
| loop-filter Q at QEN = 6 (notch bench) | printed | 118.8 | 127.6 | 103.1 | plan's 200 missed | extracted |
| ring decay with zero input, dB | 0 at least | 46.81 | 43.68 | 53.85 | 43.7 dB | extracted |
| ring decay, 10 mismatch samples at tt, dB | 0 at least | 19.65 to 55.81 | | | 19.7 dB | extracted |
| tone of -6 dBFS at 50.390625 MHz from its signal-transfer value, 512-cycle Hann DFT, dB | 1.5 at most | 0.17 | 0.20 | 0.48 | 1.02 dB | extracted |
| longest run of equal bits with a tone of -6 dBFS at 50.390625 MHz | 8 at most | 7 | 7 | 7 | 1 | extracted |
| output common mode from vdd/2, V1 and V2, mV | 50 at most | 10.5, 3.4 | 17.5, 3.5 | 5.7, 16.5 | 32.5 mV | extracted |
| power, mW | 7.5 at most | 3.80 | | | 3.70 mW | extracted |
| CMFB phase margin, V1 and V2 loops, deg | 55 at least | 75.2, 68.8 | 75.8, 71.6 | 74.8, 66.2 | 11.2 deg | extracted |
| input-referred noise at the trimmed code (estimate from .noise), nV/rtHz | stretch, no limit | 109.8 | 101.8 | 112.9 | | extracted |
| gm_in IM3 at 100 mV per tone, dBc | -45 at most, stretch -55 | -73.2 | -69.7 | -66.4 | 21.4 dB | schematic |
| comparator resolves 1 mV, +1 and -1 mV, ns | 1.5 at most | 0.48, 0.53 | 0.78, 0.83 | 0.38, 0.42 | 0.67 ns | schematic |
| comparator offset sigma, 30 samples at tt, mV | 8 at most | 2.51 | | | 5.49 mV | schematic |
| gm_sum with the comparator, offset sigma, 30 samples at tt, mV | 8 at most (project's own) | 6.32 | | | 1.68 mV | schematic |
| DAC intersymbol interference, % | -0.5 to 0.5 (project's own) | -0.14 | +0.14 | -0.22 | 0.28 | schematic |
| DAC charge error at the loop's bits, in band, V1 and V2, dB | -70 at most (project's own) | -95.6, -95.5 | -96.3 | -91.6, -91.5 | 21.5 dB | schematic |
| gm_res compression at 200 mV, % | 0.5 at most (project's own) | 0.743 | 0.125 | 0.806 | missed by 0.31 | schematic |
| SNDR at -6 dBFS, five tones, dB | 46 at least, stretch 52 | 50.87 to 54.72 | 51.05 to 52.00 | 50.37 to 52.86 | 4.37 dB | model |
| notch at working swing, frequency of least in-band noise from fs/4, % | -0.5 to 0.5 (project's own) | -0.239 | -0.134 | -0.166 | 0.26 | model |
| model against transistors, in-band tone amplitude, dB | 1 at most | 0.054 | 0.083 | 0.032 | 0.92 dB | model and extracted |

The modulator bench measures a loop delay of 0.565, 0.592 and 0.551 T at tt, ss_cold and ff_hot,
with the kit's flop, clock buffer and inverter now simulated with junction areas. The compression
row stands on the pending list with its reason and three recorded attempts, and the run ends
SIGNOFF OPEN with 19 of 20 rows met. It catches its three planted faults: the model fault gives
38.4 dB at worst on the sndr row. The cmfb bench opens both loops on the extraction at each
corner's own code, with the DAC held at the loop's mean state (design note Common-mode loops on the
extraction). The transistors' long records below come from an earlier drawing of the resonator.

The tone and run rows are judged with the modulator bench's tone of -6 dBFS at 50.390625 MHz, and
the run limit holds at that level. At and below about -40 dBFS the loop can settle to a constant
bit and lose the input tone, as the datasheet describes under Curves.

`signoff run signoff/resonator.toml` on the drawn resonator alone gives zero DRC errors in Magic's
full rules and in the kit's KLayout deck, an LVS match (153 devices, 23 ports), 85983 um2 and 5743 fF
of wiring, and a ring decay of 40.72, 52.84 and 39.83 dB at tt, ss_cold and ff_hot (extracted, limit
0 dB at least), and ends SIGNOFF PASS. It catches its three planted faults, the layout fault by the
ring row at every corner. The node pairs are drawn symmetrically, with extracted p/n differences of
-0.71 fF on V1 and -0.99 fF on V2 (layout/README.md).

### Long records

`make spectrum` runs the whole modulator on transistors for 2248 cycles (CYCLES) at each corner of
SPECTRUM_CORNERS and at four input phases, 0, 45, 90 and 135 degrees of a -6 dBFS tone at
50.146484375 MHz, one run a core, and analyses the last 2048 bits of each run. The sine at the tone
is fitted to the Hann-windowed record and taken out, the noise that the fit takes along the tone
(about two bins) is added back from the density beside it, and the windowed residue's power is
summed over exactly 1 MHz, each bin at the band's edges by the share of its width inside. The model
without its input noise, because devices are silent in transient, and the ideal loop of
H(z) = 1/(z^2 + 1) run on the same tone, phase and record. One record scatters by about 2 dB with
the input phase, so each corner is judged on the mean of its four records with their noise powers
averaged, which `python3 -m ridbp.inband summary` prints at the end. Phases half a turn apart give
the same pattern with every bit inverted, so the four phases span half a turn. `RECORDS=folder`
judges the stored transistor bits of an earlier run again without the transient. The folder must
be a copy, because every run empties build/sweeps/spectrum.

The records below come from `signoff sim sweeps/spectrum.toml spectrum_0 spectrum_1 spectrum_2
spectrum_3 --corner tt,ss_cold,ff_hot -j 12 -D cycles=2248` on the sources of commit 6547c45, which
`make spectrum` runs, with the DAC's switch-driver supply held by its shunt follower (extracted
resonator, steps of up to 50 ps, 80 to 90 minutes of one core a run), and from `python3 -m
ridbp.inband summary` on its folder:

| corner | phase, deg | transistors, dB | model without noise, dB | ideal loop, dB | model above transistors, dB |
|---|---|---|---|---|---|
| tt | 0 | 54.47 | 55.30 | 53.03 | 0.83 |
| tt | 45 | 53.88 | 56.16 | 55.45 | 2.28 |
| tt | 90 | 55.37 | 53.93 | 53.08 | -1.44 |
| tt | 135 | 52.62 | 54.92 | 57.07 | 2.30 |
| tt | mean of 4 | 53.97 | 55.00 | 54.34 | 1.03 |
| ss_cold | 0 | 50.67 | 54.87 | 53.03 | 4.20 |
| ss_cold | 45 | 49.35 | 50.57 | 55.45 | 1.22 |
| ss_cold | 90 | 52.13 | 50.85 | 53.08 | -1.28 |
| ss_cold | 135 | 52.53 | 50.75 | 57.07 | -1.78 |
| ss_cold | mean of 4 | 50.98 | 51.45 | 54.34 | 0.46 |
| ff_hot | 0 | 55.68 | 51.81 | 53.03 | -3.87 |
| ff_hot | 45 | 52.30 | 55.35 | 55.45 | 3.05 |
| ff_hot | 90 | 53.43 | 50.34 | 53.08 | -3.09 |
| ff_hot | 135 | 50.82 | 54.56 | 57.07 | 3.74 |
| ff_hot | mean of 4 | 52.71 | 52.55 | 54.34 | -0.17 |

The transistors' mean lies within 1.03 dB of the model's at every corner, against the aim of 2 dB,
and at 50.98 dB or more, so the specification's 46 dB holds on transistors with 5 dB to spare at
the worst corner. Single records still part from the model by up to 4.2 dB, as one record's
pattern does with the phase. Every record keeps its tone within 0.49 dB of its signal-transfer
value and its runs within 7. The notch, the vertex of a parabola fitted to one record's noise over
2 MHz, lies within 0.86% of fs/4 on transistors, a figure that a 2048-bit record resolves only to a
few tenths of a percent.

These records predate the symmetric drawing of the resonator, its input pair in 16 fingers a side,
the kit cells with junction areas and the comparator benches at the loop's common mode. `make
spectrum` has not been run on the present sources, whose twelve runs take 80 to 90 minutes of one
core each.

The earlier records of the circuit before the shunt follower (commit a178670, one phase, the
former routine) were taken in another build folder and are not in this one, so they were not
judged again with the present routine. The design review of the drawn core and the model judged
four phases of that circuit with the Hann-weighted fit and gives 45.4, 46.1 and 45.7 dB at tt,
ss_cold and ff_hot (design note Supply of the DAC's switch drivers).

Every transistor run so far, failures included, with its SNDR against the ideal loop. The rows
before the shunt follower hold one record at one phase, judged by the former routine (an
unweighted tone fit and 11 whole bins), whose ideal loop read 51.48 dB. The last rows hold the
means of four phases by the present routine, whose ideal loop reads 54.34 dB on the same records:

| design | corner | netlist | SNDR, dB | against the ideal loop, dB | notch, % | tone, dB |
|---|---|---|---|---|---|---|
| the first landing (9ac0576) | tt | schematic | 40.46 | -11.02 | not resolved | -0.13 |
| DAC driven from two flops, code written 20 ns after the supply ramp (c944ad5) | tt | schematic | 44.19 | -7.29 | +0.02 | -0.11 |
| gm_res scaled for linearity (09850be) | tt | schematic | 44.33 | -7.15 | +2.23 | -0.12 |
| wire-load estimates taken out of the drawn leaves, 23 um fixed capacitors (13fa11b) | ss_cold | schematic | 46.17 | -5.31 | +3.09 | +0.27 |
| the same | ff_hot | schematic | failed: code 0 resonated above the 100 MHz coarse trim sweep | | | |
| gm_in and gm_sum scaled, code written 400 ns after the supply ramp (e12a2e8) | tt | schematic | 44.30 | -7.18 | -0.10 | -0.15 |
| the same | ss_cold | schematic | 45.77 | -5.71 | +0.21 | +0.15 |
| the same | ff_hot | schematic | 44.72 | -6.76 | +0.73 | -0.42 |
| resonator drawn and extracted, QEN = 6, steps of up to 20 ps (b7b5526) | tt | extracted | 42.67 | -8.81 | -0.68 | -0.15 |
| the same, steps of up to 50 ps (a178670) | tt | extracted | 45.06 | -6.42 | -0.32 | -0.13 |
| the same | ss_cold | extracted | 40.90 | -10.58 | not resolved | +0.18 |
| the same | ff_hot | extracted | 47.21 | -4.27 | +0.46 | -0.43 |
| DAC switch-driver supply held by a shunt follower, mean of four phases (6547c45) | tt | extracted | 53.97 | -0.37 | -0.21 to +0.05 | -0.17 to -0.15 |
| the same | ss_cold | extracted | 50.98 | -3.36 | -0.86 to +0.15 | +0.17 to +0.18 |
| the same | ff_hot | extracted | 52.71 | -1.63 | -0.63 to +0.25 | -0.49 to -0.47 |

### Crossed corners

`make crossed` runs the shortest bench of each block at the four crossings of sweeps/crossed.toml,
without mismatch samples. The notch, ring and cmfb benches hold the extracted resonator, and the
block benches hold schematics. The table comes from one run of `make crossed JOBS=4` on commit
956128f, the symmetric drawing with QEN = 6. The target exits non-zero, because the cmfb bench
gives no margin at ss_cold_passives_low.

| bench | ss_cold_passives_low | ff_hot_passives_high | ff_cold | ss_hot | limit |
|---|---|---|---|---|---|
| process, supply, temperature, passives | ss, 1.71 V, -40 C, low | ff, 1.71 V, 85 C, high | ff, 1.89 V, -40 C, typical | ss, 1.71 V, 85 C, typical | |
| notch offset, % (code) | -0.047 (230) | -0.128 (9) | -0.108 (98) | -0.028 (65) | -0.5 to 0.5 |
| loop-filter Q at QEN = 6 | 716.1 | 76.5 | 84.0 | 163.1 | printed |
| ring decay, dB | 7.90 | 69.42 | 64.47 | 34.28 | 0 at least |
| CMFB phase margin, V1 and V2, deg | 77.70, none given | 62.18, 64.66 | 76.60, 68.80 | 71.59, 69.10 | 55 at least |
| comparator resolve, +1 and -1 mV, ns | 0.76, 0.81 | 0.44, 0.49 | 0.38, 0.41 | 0.61, 0.68 | 1.5 at most |
| gm_in IM3, worse sideband, dBc | -60.3 | -64.6 | -71.6 | -73.2 | -45 at most |
| gm_res compression at 200 mV, % | -0.37 | 1.02 | 0.82 | 0.63 | 0.5 at most (project's own) |

The bank spans both crossings that the first review (F2) named, with codes 9 and 230 of 0 to 255.
An earlier run at QEN = 8 left the loop filter undamped at ss_cold_passives_low (Q = -3312, ring
decay -1.51 dB), and the Q-enhancement code is now 6 (design note Damping at the crossed corners).

At ss_cold_passives_low the return ratio of the V2 common-mode loop starts at -180 degrees (-1462.5
at 10 Hz), so the cmfb bench gives it no margin. The opened loop has one right-half-plane pole, from
the common-mode transconductance of the gm_res tails, which sit near triode at -40 C and which the
replica bias cancels only in part. The closed loops are stable: the Nyquist plot encircles -1 once
counter-clockwise, the unity crossing leaves 73.9 degrees, and a common-mode step of 5 uA into each
side settles within 2% in 19.3 ns with 0.87% overshoot. The bench holds the DAC with both switches
of each pair on, the loop's mean state. With a held bit, as it first did, the V1 loop at this
crossing and the V2 loop at ss_cold showed the same pole (design notes Common-mode loops on the
extraction and Common-mode loops at ss, -40 C with low passives).

Ten mismatch samples of the ring bench at ss_cold_passives_low (`signoff sim sweeps/crossed.toml
ring notch --corner ss_cold_passives_low --samples 10 -j 3`, commit debcf9f) give decays of 0.88,
-0.78, 14.53, 1.63, -5.57, -8.26, 2.09, -14.31, -1.09 and 12.61 dB for samples 1 to 10, so five
grow, and sample 7 trims to code 255 with its notch 0.72% above fs/4. The same run at QEN = 5, in a
copy outside the product, leaves three that grow. In copies of sample 8's deck its damping follows
the mirror ratios of the gm_res bias (design note Damping at the crossed corners). The crossing
fails on the cmfb bench and under mismatch, and stands on the pending list, as does gm_res
compression, which is pending at the sign-off corners too.

### Mismatch

The offset, chain_offset and ring_mismatch rows run with fixed seeds in sign-off (table above).
`make mismatch` runs the modulator bench at tt with three fixed mismatch seeds and holds the tone
and the run length to the limits of the tone and runs rows. One run on commit d9c7026 (extracted
resonator, QEN = 6) gave:

| run | code | tone from its signal-transfer value, dB | longest run | power, mW | common mode from vdd/2, V1 and V2, mV |
|---|---|---|---|---|---|
| no mismatch | 89 | -0.11 | 7 | 3.65 | 10.1, 4.1 |
| seed 1 | 76 | +0.26 | 7 | 3.31 | 35.0, 23.6 |
| seed 2 | 96 | +0.02 | 7 | 3.86 | 14.0, 14.7 |
| seed 3 | 95 | -0.24 | 7 | 3.76 | 22.8, 31.3 |

Every sample holds the tone within 1.5 dB and the runs within 8. On d9c7026 the target exited
non-zero, because the bench printed no agreement_db before the model was built. It has not been run
since the model was added.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | IF input, common mode 0.9 V, full scale 200 mV peak differential |
| clk | input | 200 MHz CMOS clock, 50% duty |
| iref | input | 20 uA reference current into the IP, a fixed voltage across res_high_po in the receiver |
| tune0 to tune7 | static input | resonator tuning code, chosen by the trim search at the operating temperature and supply, chosen again when the temperature moves, and written after power-up from all ones |
| qen0 to qen3 | static input | Q-enhancement code, 6 at every corner |
| bit | output | retimed bitstream, valid after the falling clock edge, into the modulator bench's load of 5 fF, with a larger load buffered next to the macro |

The trim search picks the code whose loop-filter resonance lies nearest fs/4. Nothing in the macro
tracks temperature, so at a held code the notch follows the temperature, and one code does not
hold it within 0.5% of fs/4 over -40 to 85 C.

Inside the macro bit also drives one of the DAC's two switch drivers and the direct path of gm_sum,
while its complement drives only the other driver. A load on bit delays one driver against the
other, so the equal charge of both edges and the delay window of 0.52 to 0.70 T (section
Coefficients) hold only for a light load such as the 5 fF of the modulator bench.

## Start-up

Bias, both common-mode loops and the resonator start from zero supply with the reference current,
which follows the supply. The tuning code must be written after the supply has settled, starting
from all ones. A bank capacitor whose switch is off while the supply rises is carried up with its
node and leaks back to 0 V only over milliseconds, and until then the notch sits about 1% high
(design note Tuning bank nodes behind off switches).

## Coefficients

`make coeffs DELAY=0.5` prints the reference mapping, and `make coeffs` the design mapping at the
loop delay of 0.58 T. The modulator bench measures 0.56 T from the sampling edge to the flop output
at the typical corner, and the DAC drivers add about 0.04 T, so the loop runs near 0.60 T. Weights
set for 0.58 T keep the poles of the noise transfer function within radius 0.49 for any real delay
from 0.52 T to 0.70 T, as `make coeffs` computes for the ideal loop with its direct path.

| quantity | DELAY = 0.5 | DELAY = 0.58 (design) |
|---|---|---|
| DAC weight into V1, k1 | +0.555 | +0.621 (22.3 uA) |
| DAC weight into V2, k2 | -0.555 | -0.481 (17.3 uA) |
| direct weight, -p1 | -0.207 | -0.2015 (53 mV at the comparator) |
| summing weights | 1, 1 | 1, 1 (2.2 V/V, 264 mV per unit) |
| gf, gr | 471 uS | 471 uS |
| gm_in | 126 uS | 126 uS |
| STF at 50.390625 MHz | 0.990 | 0.990 |

Units are C V_u / T of current into a node, with C = 1.5 pF differential and V_u = 120 mV.

## Model

model/ holds a real-number SystemVerilog model of the loop, built by Verilator (`make model`). Its
state is the two resonator nodes and the comparator input, in differential volts, integrated by
fourth-order Runge-Kutta at 64 sub-steps a clock period:

    dV1/dt = input_rate Fin(vin) - return_rate Gres(V2) - loss1 V1 + dac1 u(t)
    dV2/dt = forward_rate Gres(V1) - loss2 V2 + qenh_rate (L tanh(V2 / L) - V2) + dac2 u(t)
    sum_tau dy/dt = sum1 V1 + sum2 V2 + direct u(t) - y

F(v) = v (1 + c3 v^2 + c5 v^4) is the large-signal curve of a transconductor, continued straight
beyond 0.3 V. gm_res adds the phase that it gains with swing, Gres(v) = Fres(v) + (p3 v^2 + p5 v^4)
(dv/dt) / w0 with w0 = 2 pi fs/4, so that the damping moves with the signal as it does on transistors. The comparator decides at each rising edge against its offset and hysteresis, holds its
last decision when its regeneration does not finish before the falling edge, and the retimed bit
moves after bit_delay. The DAC follows it after dac_delay and settles with dac_tau, and u(t) also
drives the direct path. Input-referred noise is added to vin as a seeded Gaussian sequence. Each
switching instant splits its sub-step, so the loop delay is exact rather than rounded to T/64.

Every parameter comes from block simulations at the corner that the bench runs, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (ridbp/characterise.py). Benches share no results, so the
model, modulator and spectrum benches each run their own.

| parameters | block simulation |
|---|---|
| forward_rate, return_rate, input_rate | AC of the loop filter from the input to V1 and V2 at the trimmed code, 94 to 106% of the resonance, fitted as complex rates whose magnitudes are taken |
| loss1, loss2 | the resonance and signed Q that the trim measures at that code, shared equally by the nodes, because a loss cannot be told from a phase of gf near the resonance |
| in_c3, in_c5 | gm_in in the im3 bench's circuit, one tone at 50 MHz, describing function at 10 to 300 mV peak differential |
| res_c3, res_c5, res_p3, res_p5 | gm_res in the compress bench's circuit, the same sweep over the node swing, its gain and its phase |
| qenh_rate, qenh_limit | the Q-enhancement pair at its code, the same sweep, fitted as g L tanh(v / L) and scaled to a rate by its ratio to gf |
| dac1, dac2, direct | operating points of the loop filter with the bit held low and high |
| sum1, sum2, sum_tau | AC from V1 and V2 to the comparator input in the same run |
| bit_delay, dac_delay, dac_tau | the comparator, retiming flops, gm_sum and DAC as in the top level, with the bit toggling each cycle |
| offset, hysteresis, resolve_1mv, regeneration_tau, latch_window | the comparator and flop with inputs of 1 mV and 0.1 mV, and a threshold ramp up and down, at the common mode that gm_sum gives in the loop-filter run |
| noise_density | the noise bench's .noise at the trimmed code, an estimate |

The model has no term for a DAC charge that depends on earlier bits. The dac_error row measures
that error at the loop's own bits, -81.5 dB in band at worst (ff_hot), about 18 dB below the ideal
loop's in-band noise of about -63.5 dB on the same scale, so it adds less than 0.1 dB to the floor.

The curves of gm_in, gm_res and the Q-enhancement pair come from the leaves' schematics, since the
extraction holds the resonator as one cell. The model with ideal parameters gives the ideal loop
exactly (its comparator input follows y[n] + y[n-2] = STF input + b[n-2] within 1e-6 of a unit),
and tests/test_model.py holds it to that and to known answers of each term.

The model bench trims, characterises and runs the model for 65536 cycles at -6 dBFS on five
coherent tones at 49.55, 49.75, 49.95, 50.15 and 50.35 MHz, none at fs/4 itself, where the alias of
its third harmonic would fall on the tone. It prints each tone's SNDR in the 1 MHz band from a Hann
DFT with the tone's main lobe left out, and the frequency of least in-band noise over the five
spectra as notch_swing_pct. The modulator bench runs the model on its own stimulus and record and
prints agreement_db, the difference of the tone amplitudes.

ridbp has no synthesised logic. The retiming flops and clock buffers are kit cells inside the
analog top level, so there is no logic bench, OpenROAD flow or logic fault. The kit's SPICE gives
their transistors no junction areas, so `make netlists` copies the three cells into build/netlists/
with those that the project's own devices carry, and every bench simulates the copies (design note
Junction areas of the kit cells).

## Set-up and use

The project needs the SKY130 kit under PDK_ROOT (/opt/pdk), ngspice, xschem, Magic, Netgen, KLayout,
Verilator 5 with a C++ compiler, and `signoff`, the project's sign-off tool. Python 3 with NumPy runs
the mapping, benches and measurements, and matplotlib draws the datasheet's curves. On a fresh
machine two commands do all the set-up and work:

    make tran            # netlists, model and drawn resonator, then the whole modulator at CORNER (default tt)
    make test            # the model, then the tests of the mapping, the model and the measurements

`make tran` installs the Python packages it needs, netlists the leaf cells with xschem into
build/netlists/, builds the model, draws and extracts the resonator, and runs the modulator bench
through `signoff sim` on the extraction, with the model's block runs beside the transient for its
agreement figure. `CORNER=ss_cold` or `CORNER=ff_hot` selects another corner. In a fresh clone of
commit 24fd793 on an idle machine, with an empty HOME, `make tran` ran in 5.2 minutes and printed the
same figures as the sign-off run at tt (tone 0.17 dB from its signal-transfer value, longest run 7,
3.80 mW, agreement 0.054 dB), which is what a new user should expect. In a clone of commit 1ad8eda,
emptied with `git clean -xdf` and run with an empty HOME, it printed the same figures in 8.3 minutes
on a machine where the modulator bench alone takes 7.8.

| target | what it does |
|---|---|
| netlists | xschem netlists of every leaf cell into build/netlists/, and the kit's flop, clock buffer and inverter there with the junction areas of the project's own devices |
| coeffs | the loop mapping at DELAY (default 0.58) |
| tran | the modulator bench at CORNER, after netlists, model and core |
| core | draws the resonator with layout/resonator.tcl into build/layout/, extracts it through `signoff extract`, and fails if layout/symmetry.py finds a p/n wiring difference of 1 fF or more |
| layout-png | renders doc/resonator-layout.png from the drawn GDS |
| model | builds the real-number model with Verilator into build/model/ |
| datasheet | doc/datasheet.md and its curves, from the last sign-off runs and the model |
| spectrum | the whole modulator for CYCLES clock cycles (default 2248) at four input phases and SPECTRUM_CORNERS (default all three), one core a run, with in-band SNDR against the model without its noise and the ideal loop, and the mean of each corner; RECORDS=folder judges the bits of an earlier run again |
| crossed | the shortest bench of each block at the four crossed corners of sweeps/crossed.toml |
| mismatch | three modulator runs at tt with fixed mismatch seeds |
| test | pytest over tests/ |

The sweeps run outside CI, and their results are recorded above.

## Sign-off

`signoff run signoff/ridbp.toml` runs every bench at the typical, slow-cold and fast-hot corners and
holds each figure to the specification's limits, which signoff/ridbp.limits.toml carries unchanged.
The resonator is a drawn cell there, so every bench that holds it simulates its extraction.
The command benches merge the extraction's parallel fingers and unit capacitors into single calls
before they simulate it, which leaves the circuit as extracted and its AC response unchanged within
1e-9 (design note Run time of the extracted modulator).
`signoff run signoff/resonator.toml` judges the drawn resonator alone: DRC in Magic's full rules and
the kit's KLayout deck, LVS, and its ring row on the extraction, with the limits that
signoff/resonator.limits.toml carries unchanged. The last line of each run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing row stands in signoff/pending with
its reason. CI (`.ci/run`) builds the netlists, runs the tests, draws the resonator, prints the
pending list and runs both sign-offs at once, printing each log when its run ends.
On commit 781f317 a whole `.ci/run` on a clean clone (HOME empty, CI=true) passed (exit 0) in 21.8
minutes on 8 otherwise idle cores, against the 30 minutes that CI aims at, with 120 minutes of CPU
(user and system). Its ridbp rows took 15.4 minutes and its faults 4.5, while the resonator's
sign-off ran beside them. The modulator and DAC error benches are now listed first in
signoff/ridbp.toml. The three modulator runs then started first and ended after 6.5 minutes, and
the DAC error runs started 11 minutes into the rows and took 3.7 minutes. On commit bc5f3a7, with the benches in their former order and the
cmfb bench a deck, the same run took 44.3 minutes, its ridbp rows 33.2 and its faults 8.5. On a
machine with two cores the same CPU time needs about an hour, within CI's 120 minutes. On commits
91f61bf and 1ad8eda, whose circuits and benches are those of 781f317, the same run on 8 otherwise
idle cores passed in 40.2 and 39.0 minutes, its ridbp rows taking 30.6 and 28.4 minutes, its faults
7.3 and 8.2, and each modulator run 14 to 15. The second ran beside ../shared and compared the lock.
`signoff sim signoff/ridbp.toml modulator --corner tt` alone then took 7.8 minutes of wall time on
the same machine.

Planted faults, each a patch applied to a copy:

| fault | slip | caught by |
|---|---|---|
| gm_in_degeneration_short | gm_in's degeneration resistor drawn a tenth of its length | im3 row |
| dac_driver_length | the pull-up of one DAC switch driver drawn ten times too long | dac_isi row |
| dac_reference_width | the DAC's reference diode drawn with one finger instead of two, which doubles full scale | sndr row, on the model |
| qenh_leg_width | the qen3 leg of the Q-enhancement tail drawn ten times too wide in the schematic | LVS of the drawn resonator |
| qenh_degeneration_shorted | the Q-enhancement degeneration resistor shorted by a label slip in the schematic | LVS of the drawn resonator |
| input_guarded_by_cascode_nodes | each input of gm_res guarded by the cascode node it drives instead of by vss, in the layout | ring row of the drawn resonator |

tests/faults/input_dummies_on_drains.patch, the end dummies of the gm_res input pair tied to the
drains beside them, is a listed miss on the pending list. The symmetric drawing no longer lets the
ring row catch it, and signoff/resonator.toml no longer plants it (design note Planted layout fault
no longer caught by the ring row).

## Layout of the repository

| folder | contents |
|---|---|
| design/ | xschem leaf cells with symbols, and the SPICE of the resonator and the top level |
| layout/ | the Magic script that draws the resonator, and the script that renders its picture |
| benches/ | ngspice decks of the block benches |
| ridbp/ | the mapping, the ngspice runner and the decks that the benches share (ridbp/decks.py), the command benches (trim search, notch, ring, common-mode loops, modulator, spectrum, DAC error, the drawn resonator's ring), the kit cells with junction areas, and the measurements |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI: long records, crossed corners and mismatch |
| tests/ | pytest tests, with project-written inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the design review table, design notes and the layout picture |
