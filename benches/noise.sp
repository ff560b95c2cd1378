noise: input-referred noise density of gm_in into the resonator at 50 MHz

* This is an estimate from .noise at the operating point. ngspice has no periodic noise analysis
* and its devices are silent in transient, so the clocked loop's own noise is not included.
.options sparse

* bias feeds, a fixed voltage across res_high_po
vbg bgp 0 0.8
xrbg bgp bgm 0 sky130_fd_pr__res_high_po_0p35 l=79.3 mult=1
vbgs bgm 0 0
fib1 vdd ib1 vbgs 1
fib2 vdd ib2 vbgs 1
fib3 vdd ib3 vbgs 1
fib4 vdd ib4 vbgs 1
fib5 vdd ib5 vbgs 1

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* differential input at 0.9 V through a 100 ohm differential source
vin ind 0 dc 0 ac 1
vcmin cmin 0 0.9
ep sp cmin ind 0 0.5
en sn cmin ind 0 -0.5
rsp sp inp 50
rsn sn inn 50

* input transconductor and resonator, tuning code 97, qen code 9
xgmin inp inn v1p v1n v1p v1n vcm ib1 vdd 0 gm_in
xres v1p v1n v2p v2n vdd 0 0 0 0 vdd vdd 0 vdd 0 0 vdd vcm ib2 ib3 ib4 ib5 vdd 0 resonator

* next stage: DAC output resistance and gm_sum gates
rd1p v1p 0 1Meg
rd1n v1n 0 1Meg
rd2p v2p 0 1Meg
rd2n v2n 0 1Meg
cg1p v1p 0 50f
cg1n v1n 0 50f
cg2p v2p 0 50f
cg2n v2n 0 50f

.control
noise v(v2p,v2n) vin lin 1 50e6 50e6
setplot noise1
let nv = 1e9*inoise_spectrum
echo "input_nv = $&nv"
.endc
.end
