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
                 tune[7:0]   qen[3:0]
                    |           |
 inp,inn --> gm_in --> V1 <-- gr <-- V2 <-- qenh
                       |  \        ^  |
                       |   +-> gf -+  |
                       |              |
                       +---> gm_sum <-+ <---------------+ direct path (-p1)
                       |        |                       |
                  DAC (k1)      v                       |
                       ^    StrongARM --> SR latch --> flop --> bit
                       |        ^ clk rising            ^ clk falling
                       +--- DAC (k2) into V2 <----------+
```

| block | cell | file |
|---|---|---|
| input transconductor | gm_in | design/gm_in.sch |
| resonator | resonator (gm_res twice, cmfb, qenh, capbank twice, fixed MIM) | design/resonator.spice |
| DAC | dac | design/dac.sch |
| summing transconductors | gm_sum | design/gm_sum.sch |
| comparator | strongarm, srlatch, kit dfxtp_1 | design/strongarm.sch, design/srlatch.sch |
| bias | bias | design/bias.sch |
| top level | ridbp | design/ridbp.spice |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | IF input, common mode 0.9 V, full scale 200 mV peak differential |
| clk | input | 200 MHz CMOS clock, 50% duty |
| iref | input | 20 uA reference current into the IP, a fixed voltage across res_high_po in the receiver |
| tune0 to tune7 | static input | resonator tuning code, chosen at each corner by the trim search |
| qen0 to qen3 | static input | Q-enhancement code, 8 at every corner |
| bit | output | retimed bitstream, valid after the falling clock edge |

## Coefficients

`make coeffs DELAY=0.5` prints the reference mapping, and `make coeffs` the design mapping at the
loop delay of 0.58 T. The modulator bench measures 0.56 T from the sampling edge to the flop output
at the typical corner, and the DAC drivers add about 0.04 T, so the loop runs near 0.60 T. Weights
set for 0.58 T keep the noise transfer poles inside radius 0.71 from 0.52 T to 0.70 T.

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

RESULTS_TABLE

## Set-up and use

The project needs the SKY130 kit under PDK_ROOT (/opt/pdk), ngspice, xschem and `signoff`, the
project's sign-off tool. Python 3 with NumPy runs the mapping, benches and measurements. On a fresh
machine two commands do all the set-up and work:

    make tran            # netlists, then the whole modulator on transistors at CORNER (default tt)
    make test            # the tests of the mapping and the measurements

`make tran` installs the Python packages it needs, netlists the leaf cells with xschem into
build/netlists/, and runs the modulator bench through `signoff sim`. `CORNER=ss_cold` or
`CORNER=ff_hot` selects another corner.

| target | what it does |
|---|---|
| netlists | xschem netlists of every leaf cell into build/netlists/ |
| coeffs | the loop mapping at DELAY (default 0.58) |
| tran | the modulator bench at CORNER |
| test | pytest over tests/ |

The targets `core` (drawn and extracted resonator), `model` (the real-number SystemVerilog model
under Verilator) and `datasheet` are not built yet and stand in signoff/pending.

## Sign-off

`signoff run signoff/ridbp.toml` runs every bench at the typical, slow-cold and fast-hot corners and
holds each figure to the specification's limits, which signoff/ridbp.limits.toml carries unchanged.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing row stands in signoff/pending with its reason. CI (`.ci/run`) builds the netlists, runs the
tests and the whole sign-off, and prints the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | xschem leaf cells with symbols, and the SPICE of the resonator and the top level |
| benches/ | ngspice decks of the block benches |
| ridbp/ | the mapping, the command benches (trim search, notch, ring, modulator) and the measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with project-written inputs in tests/cases/ |
| doc/ | the design review table and design notes |
