dac_isi: intersymbol interference of the DAC driven by a pseudo-random bit stream

* bias feed, a fixed voltage across res_high_po
vbg bgp 0 0.8
xrbg bgp bgm 0 sky130_fd_pr__res_high_po_0p35 l=79.5 mult=1
vbgs bgm 0 0
fib vdd ibias vbgs 1

* supply and 200 MHz clock through a source impedance
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
rclk clks clk 50
xclockinverter clk 0 0 vdd vdd clockflop sky130_fd_sc_hd__clkinv_1

* seven-stage XNOR shift register, period 127, which leaves the all-zero state after power-up
xs1 clk feed 0 0 vdd vdd s1 sky130_fd_sc_hd__dfxtp_1
xs2 clk s1 0 0 vdd vdd s2 sky130_fd_sc_hd__dfxtp_1
xs3 clk s2 0 0 vdd vdd s3 sky130_fd_sc_hd__dfxtp_1
xs4 clk s3 0 0 vdd vdd s4 sky130_fd_sc_hd__dfxtp_1
xs5 clk s4 0 0 vdd vdd s5 sky130_fd_sc_hd__dfxtp_1
xs6 clk s5 0 0 vdd vdd s6 sky130_fd_sc_hd__dfxtp_1
xs7 clk s6 0 0 vdd vdd s7 sky130_fd_sc_hd__dfxtp_1
xfeed s7 s6 0 0 vdd vdd feed sky130_fd_sc_hd__xnor2_1
xcomplement s7 0 0 vdd vdd s7b sky130_fd_sc_hd__inv_1

* retiming flops on the falling edge, as in the top level
xflop clockflop s7 0 0 vdd vdd bit sky130_fd_sc_hd__dfxtp_1
xflopb clockflop s7b 0 0 vdd vdd bitb sky130_fd_sc_hd__dfxtp_1

* outputs held at vdd/2, the resonator node level; gm_sum loads the bit as in the top level
* a bare source on the gm_sum gates stops the transient when the bit switches (timestep too small),
* so they sit behind 1 kohm and 2 pF, about the resonator node's capacitance
xdut bit bitb outp1 outn1 outp2 outn2 ibias vdd 0 dac
fibsum vdd ibiassum vbgs 1
vsumin sumsource 0 {vdd/2}
rsumin sumsource sumin 1k
csumin sumin 0 2p
xsum sumin sumin sumin sumin bit yp yn ibiassum vdd 0 gm_sum
vmid mid 0 {vdd/2}
vp1 outp1 mid 0
vn1 outn1 mid 0
vp2 outp2 mid 0
vn2 outn2 mid 0

.control
save v(bit) v(clockflop) i(vp1) i(vn1) i(vp2) i(vn2)
tran 10p 1200n 0 20p
linearize
wrdata dac_isi.dat v(bit) v(clockflop) i(vp1) i(vn1) i(vp2) i(vn2)
.endc
.end
