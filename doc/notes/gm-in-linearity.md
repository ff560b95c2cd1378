# Linearity of gm_in

## Design

gm_in is a source-degenerated pair with split tails and one res_high_po resistor between the sources, so the resistor carries no bias current and costs no headroom. Its Gm is held at the plan's 126 uS, and its IM3 is set by the ratio of the signal current to the tail current and by the loop gain of the degeneration. Both tails and Gm follow 1/R of res_high_po, so that ratio is the same at every corner.

| device | first cut | now | reason |
|---|---|---|---|
| MT1, MT2 (tails) | nfet 20/1, nf 4, 50 uA | nfet 40/1, nf 8, 100 uA | twice the tail at the same density |
| M1, M2 (pair) | lvt 40/0.5, nf 8 | lvt 80/0.5, nf 16 | same density, so the same gate-source voltage and tail margin |
| RS (degeneration) | res_high_po_0p35, L 4.1 | res_high_po_0p35, L 5.25 | brings Gm back to 126 uS |
| MPP, MPN (CMFB share of the load) | pfet lvt 20/1, nf 4 | pfet lvt 24/1, nf 6, 60 uA | twice the CMFB diode current |
| MPFP, MPFN (fixed share of the load) | none | pfet lvt 12.5/1, nf 4, 31 uA | gate from MPD and MNF |
| MCP, MCN (cascodes) | pfet lvt 10/0.5, nf 2 | pfet lvt 20/0.5, nf 4 | twice the current at the same density |
| MTA, MTB, MA1 to MB2, MPX, MPY (CMFB) | 4 um, 10 uA tails | 12 um, 30 uA tails | raises the pole at vcmfb |

The supply current of gm_in with its CMFB rose from 136 uA to 285 uA at tt (operating point of the im3 bench circuit, schematic), about 0.27 mW more at 1.8 V.

## Results

From `signoff sim signoff/ridbp.toml im3` on the schematic, at 100 mV peak differential per tone:

| corner | IM3, lower and upper, dBc | tail margin, mV |
|---|---|---|
| tt | -73.6, -73.2 | 171 |
| ss_cold | -69.9, -69.7 | 146 |
| ff_hot | -66.5, -66.4 | 189 |

The first cut gave -47.3 dBc at all three corners with the same bench. Both the specification's -45 dBc row and the -55 dBc stretch row are met at every corner, with 11 dB of margin to the stretch row at ff_hot. The other devices stay in saturation at ss_cold with at least 95 mV between drain-source and saturation voltage (CMFB tails MTA and MTB, 99 mV in the first cut), 104 mV for the CMFB share of the load and 119 mV for its fixed share (operating point of the im3 bench circuit at ss_cold).

IM3 now moves with the corner, by 7 dB from tt to ff_hot. The attempts below show why: more degeneration at a lower Gm made IM3 worse, not better, so the third-order term of the pair itself partly cancels that of the degeneration at this bias. That balance moves with threshold and temperature, and the figure is no longer set by the current ratio alone.

## Attempts

Each attempt was simulated with the im3 bench circuit at tt on a netlist of that variant, and Gm with the outputs held at vdd/2 by voltage sources (AC at 50 MHz, half the difference of the two output currents over the differential input). All are schematic figures.

| variant | Gm at tt, uS | IM3 at tt, dBc |
|---|---|---|
| first cut, tails 50 uA, RS L 4.1 | 126.6 | -47.3 |
| tails 100 uA, pair 80/0.5, RS L 10 | 78.9 | -60.7 |
| tails 100 uA, pair 80/0.5, RS L 8 | 93.3 | -65.2 |
| tails 100 uA, pair 80/0.5, RS L 5.1 | 129.0 | -72.2 |
| tails 100 uA, pair 120/0.5, RS L 5.6 | 121.6 | -73.6 |
| tails 100 uA, pair 80/0.5, RS L 5.25 | 126.4 | -74.5 |

The last row is the design, before the fixed share of the load was trimmed to 31 uA (the table above holds the figures of the schematic as drawn). The wider pair gave no more linearity for its extra capacitance on V1.
