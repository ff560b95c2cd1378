cmfb: return ratio of the common-mode loops on V1 and V2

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

* input at 0.9 V through a 100 ohm differential source
vin cmin 0 0.9
rsp cmin inp 50
rsn cmin inn 50

* input transconductor, its common-mode loop opened at the sense wires by Middlebrook's injections
xgmin inp inn v1p v1n sensep sensen vcm ib1 vdd 0 gm_in
vinj1p sensep v1p dc 0 ac 0
vinj1n sensen v1n dc 0 ac 0
iinj1p 0 sensep dc 0 ac 0
iinj1n 0 sensen dc 0 ac 0

* The V2 loop closes inside the resonator, so its cells are placed here as in the resonator
* (tuning code 89, qen code 6) with a zero-volt injection source between cmfb and the gf loads.
xgf v1p v1n v2p v2n vpbl prep_gf ib2 vdd 0 gm_res
xgr v2n v2p v1p v1n prep_gr prep_gr ib3 vdd 0 gm_res
xcmfb v2p v2n vcm vpbc ib4 vdd 0 cmfb
vinj2 vpbl vpbc dc 0 ac 0
iinj2 0 vpbl dc 0 ac 0
xqenh v2p v2n 0 vdd vdd 0 ib5 vdd 0 qenh
xbank1 v1p v1n vdd 0 0 vdd vdd 0 vdd 0 0 capbank
xbank2 v2p v2n vdd 0 0 vdd vdd 0 vdd 0 0 capbank
xc1p v1p 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 mf=1 m=1
xc1n v1n 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 mf=1 m=1
xc2p v2p 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 mf=1 m=1
xc2n v2n 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 mf=1 m=1

* next stage: DAC output resistance and gm_sum gates
rd1p v1p 0 1Meg
rd1n v1n 0 1Meg
rd2p v2p 0 1Meg
rd2n v2n 0 1Meg
cg1p v1p 0 50f
cg1n v1n 0 50f
cg2p v2p 0 50f
cg2n v2n 0 50f

* Both loops are opened with Middlebrook's voltage and current injections, in common mode for V1
* (both sense wires together) and at the gate line of the gf loads for V2.
.control
save v(v1p) v(v1n) v(sensep) v(sensen) i(vinj1p) i(vinj1n) v(vpbl) v(vpbc) i(vinj2)
alter vinj1p ac = 1
alter vinj1n ac = 1
ac dec 50 10 1e10
let tv = -(v(v1p) + v(v1n))/(v(sensep) + v(sensen))
alter vinj1p ac = 0
alter vinj1n ac = 0
alter iinj1p ac = 1
alter iinj1n ac = 1
ac dec 50 10 1e10
let ireturn = i(vinj1p) + i(vinj1n)
let ti = ireturn/(2 - ireturn)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata cmfb_v1.dat t
alter iinj1p ac = 0
alter iinj1n ac = 0

alter vinj2 ac = 1
ac dec 50 10 1e10
let tv = -v(vpbc)/v(vpbl)
alter vinj2 ac = 0
alter iinj2 ac = 1
ac dec 50 10 1e10
let ti = i(vinj2)/(1 - i(vinj2))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata cmfb_v2.dat t
.endc
.end
