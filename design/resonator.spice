.subckt resonator v1p v1n v2p v2n tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 qen0 qen1 qen2 qen3 vcm ib_gf ib_gr ib_cmfb ib_qenh vdd vss

* forward and return transconductors
xgf v1p v1n v2p v2n vpb_gf prep_gf ib_gf vdd vss gm_res
xgr v2n v2p v1p v1n prep_gr prep_gr ib_gr vdd vss gm_res

* V2 common mode
xcmfb v2p v2n vcm vpb_gf ib_cmfb vdd vss cmfb

* Q enhancement on V2
xqenh v2p v2n qen0 qen1 qen2 qen3 ib_qenh vdd vss qenh

* tuning banks
xbank1 v1p v1n tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 vss capbank
xbank2 v2p v2n tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 vss capbank

* fixed node capacitance to vss, so it also loads the common-mode loops. 23 um leaves room for the
* 0.5 pF a side that the drawn layout adds in wiring and bank plates
xc1p v1p vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 mf=1 m=1
xc1n v1n vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 mf=1 m=1
xc2p v2p vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 mf=1 m=1
xc2n v2n vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 mf=1 m=1
.ends
