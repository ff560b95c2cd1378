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
the resonator.

| block | cell | file |
|---|---|---|
| input transconductor | gm_in | design/gm_in.sch |
| resonator | resonator (gm_res twice, cmfb, qenh, capbank twice, fixed MIM), drawn | design/resonator.spice, layout/resonator.tcl |
| DAC | dac | design/dac.sch |
| summing transconductors | gm_sum | design/gm_sum.sch |
| comparator | strongarm, srlatch, kit dfxtp_1 | design/strongarm.sch, design/srlatch.sch |
| bias | bias | design/bias.sch |
| top level | ridbp, with loopfilter (bias, gm_in, resonator, dac, gm_sum) that the loop-filter benches share | design/ridbp.spice |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | IF input, common mode 0.9 V, full scale 200 mV peak differential |
| clk | input | 200 MHz CMOS clock, 50% duty |
| iref | input | 20 uA reference current into the IP, a fixed voltage across res_high_po in the receiver |
| tune0 to tune7 | static input | resonator tuning code, chosen at each corner by the trim search, written after power-up from all ones |
| qen0 to qen3 | static input | Q-enhancement code, 8 at every corner |
| bit | output | retimed bitstream, valid after the falling clock edge |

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

## Results

All figures below come from the schematic netlists (no block is drawn yet), in the run of
`signoff run signoff/ridbp.toml` that `.ci/run` makes on a clean clone. The input-referred noise is
an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in
transient.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| notch offset from fs/4, % | -0.5 to 0.5 | -0.057 (code 81) | -0.020 (code 39) | -0.109 (code 158) | met |
| loop-filter Q at QEN = 8 (notch bench) | | 549 | 379 | 235 | printed |
| gm_in IM3 at 100 mV per tone, dBc | -45 at most | -47.3 | -47.3 | -47.3 | met |
| CMFB phase margin, V1 and V2 loops, deg | 55 at least | 64.4, 78.1 | 70.1, 81.8 | 58.6, 73.6 | met |
| output common mode from vdd/2, V1 and V2, mV | 50 at most | 1.5, 15.9 | 11.1, 0.4 | 17.3, 43.0 | met |
| comparator resolves 1 mV, +1 and -1 mV, ns | 1.5 at most | 0.48, 0.53 | 0.75, 0.81 | 0.40, 0.43 | met |
| comparator offset sigma, 30 samples, mV | 8 at most | 2.45 | | | met |
| ring decay with zero input, dB | 0 at least | 10.2 | 14.8 | 23.7 | met |
| tone from its signal-transfer value, dB | 1.5 at most | 0.09 | 0.31 | 0.51 | met |
| longest run of equal bits | 8 at most | 7 | 7 | 7 | met |
| power, mW | 7.5 at most | 2.56 | | | met |
| gm_res compression at 200 mV, % | 0.5 at most (project's own) | 2.44 | 2.73 | 2.46 | pending |
| input-referred noise (estimate from .noise), nV/rtHz | stretch, no limit | 75.5 | 75.9 | 70.8 | printed |
| IM3 stretch, dBc | -55 at most | -47.3 | -47.3 | -47.3 | stretch, missed |
| SNDR at -6 dBFS (model), dB | 46 at least | | | | pending, no model yet |
| model against transistors, dB | 1 at most | | | | pending, no model yet |

The modulator bench also prints the loop delay it sees at the flop output: 0.557 T at tt, 0.580 T at
ss_cold and 0.547 T at ff_hot. The V2 common mode at ff_hot, 43 mV from vdd/2, has the least margin
of the met rows. The whole of `.ci/run` took 10 minutes on 8 cores.

signoff/pending lists every row that is not met and every part that is not built yet, each with
its reason, and CI prints it. The gm of the resonator transconductors compresses by more than the
project's own 0.5% at full swing, and stands there with its best figure.

## Set-up and use

The project needs the SKY130 kit under PDK_ROOT (/opt/pdk), ngspice, xschem, Magic, Netgen, KLayout
and `signoff`, the project's sign-off tool. Python 3 with NumPy runs the mapping, benches and
measurements. On a fresh machine two commands do all the set-up and work:

    make tran            # netlists, then the whole modulator on transistors at CORNER (default tt)
    make test            # the tests of the mapping and the measurements

`make tran` installs the Python packages it needs, netlists the leaf cells with xschem into
build/netlists/, and runs the modulator bench through `signoff sim`. `CORNER=ss_cold` or
`CORNER=ff_hot` selects another corner. The modulator bench simulates the drawn resonator once
`make core` has drawn it, and the schematic before that.

| target | what it does |
|---|---|
| netlists | xschem netlists of every leaf cell into build/netlists/ |
| coeffs | the loop mapping at DELAY (default 0.58) |
| tran | the modulator bench at CORNER |
| core | draws the resonator with layout/resonator.tcl into build/layout/ and extracts it through `signoff extract` |
| layout-png | renders doc/resonator-layout.png from the drawn GDS |
| spectrum | the whole modulator for CYCLES clock cycles (default 2248) at CORNER, with in-band SNDR against the ideal loop |
| crossed | the shortest bench of each block at the four crossed corners of sweeps/crossed.toml |
| mismatch | three modulator runs at tt with fixed mismatch seeds |
| test | pytest over tests/ |

The targets `model` (the real-number SystemVerilog model under Verilator) and `datasheet` are not
built yet and stand in signoff/pending. The sweeps run outside CI, and their results are recorded
above.

## Sign-off

`signoff run signoff/ridbp.toml` runs every bench at the typical, slow-cold and fast-hot corners and
holds each figure to the specification's limits, which signoff/ridbp.limits.toml carries unchanged.
The resonator is a drawn cell there, so every bench that holds it simulates its extraction.
`signoff run signoff/resonator.toml` judges the drawn resonator alone: DRC in Magic's full rules and
the kit's KLayout deck, LVS, and its ring row on the extraction, with the limits that
signoff/resonator.limits.toml carries unchanged. The last line of each run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing row stands in signoff/pending with
its reason. CI (`.ci/run`) builds the netlists, runs the tests, draws the resonator, runs both
sign-offs and prints the pending list.

Planted faults, each a patch applied to a copy:

| fault | slip | caught by |
|---|---|---|
| gm_in_degeneration_short | gm_in's degeneration resistor drawn a tenth of its length | im3 row |
| dac_driver_length | the pull-up of one DAC switch driver drawn ten times too long | dac_isi row |
| qenh_leg_width | the qen3 leg of the Q-enhancement tail drawn ten times too wide in the schematic | LVS of the drawn resonator |
| qenh_degeneration_shorted | the Q-enhancement degeneration resistor shorted by a label slip in the schematic | LVS of the drawn resonator |
| input_dummies_on_drains | the end dummies of the gm_res input pair tied to the drains beside them, in the layout | ring row of the drawn resonator |

## Layout of the repository

| folder | contents |
|---|---|
| design/ | xschem leaf cells with symbols, and the SPICE of the resonator and the top level |
| layout/ | the Magic script that draws the resonator, and the script that renders its picture |
| benches/ | ngspice decks of the block benches |
| ridbp/ | the mapping, the command benches (trim search, notch, ring, modulator, spectrum, the drawn resonator's ring) and the measurements |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI: long records, crossed corners and mismatch |
| tests/ | pytest tests, with project-written inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the design review table, design notes and the layout picture |
