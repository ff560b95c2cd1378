* analog loop to the comparator input, shared with the loop-filter benches
.subckt loopfilter vdd vss inp inn iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 qen0 qen1 qen2 qen3
+ bit bitb v1p v1n v2p v2n yp yn

* bias and input transconductor
xbias iref ib_gmin ib_gf ib_gr ib_cmfb ib_qenh ib_dac ib_sum vcm vdd vss bias
* cmfb sense pins on V1
xgmin inp inn v1p v1n v1p v1n vcm ib_gmin vdd vss gm_in

* resonator
xres v1p v1n v2p v2n tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 qen0 qen1 qen2 qen3
+ vcm ib_gf ib_gr ib_cmfb ib_qenh vdd vss resonator

* k2 is negative, so the dac's V2 outputs cross
xdac bit bitb v1p v1n v2n v2p ib_dac vdd vss dac
xsum v1p v1n v2p v2n bit yp yn ib_sum vdd vss gm_sum

.ends loopfilter

.subckt ridbp vdd vss inp inn clk iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 qen0 qen1 qen2 qen3 bit

xloop vdd vss inp inn iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 qen0 qen1 qen2 qen3
+ bit bitb v1p v1n v2p v2n yp yn loopfilter

* comparator, rising edge
xclockbuffer clk vss vss vdd vdd clocklatch sky130_fd_sc_hd__clkbuf_4
xlatch yp yn clocklatch decisionp decisionn vdd vss strongarm

* yp above yn pulls decisionn low, and a low s sets the latch
xhold decisionn decisionp held heldb vdd vss srlatch

* retiming on the falling edge
xclockinverter clk vss vss vdd vdd clockflop sky130_fd_sc_hd__clkinv_1
* second flop for the complement, so both dac switch drivers see the same delay
xflop clockflop held vss vss vdd vdd bit sky130_fd_sc_hd__dfxtp_1
xflopb clockflop heldb vss vss vdd vdd bitb sky130_fd_sc_hd__dfxtp_1

.ends ridbp
