dac characterisation: weights, ratio, settling and common-mode current

* bias feed, a fixed voltage across res_high_po
vbg bgp 0 0.8
xrbg bgp bgm 0 sky130_fd_pr__res_high_po_0p35 l=79.5 mult=1
vbgs bgm 0 0
fib vdd ibias vbgs 1

* supply and 200 MHz clock through a source impedance
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5n 80p 80p 2.42n 5n)
rclk clks clk 100

* toggle flop gives b a new value every cycle, on its own supply
vdig vdig 0 {vdd}
xflop clk d 0 0 vdig vdig q sky130_fd_sc_hd__dfxtp_1
xinv q 0 0 vdig vdig d sky130_fd_sc_hd__inv_1
rq q b 10
cb b 0 10f

* a second flop gives the complement as the top level does
xflopb clk q 0 0 vdig vdig qb sky130_fd_sc_hd__dfxtp_1
rqb qb bb 10
cbb bb 0 10f

* outputs held at vdd/2, the resonator node level
xdut b bb outp1 outn1 outp2 outn2 ibias vdd 0 dac
vmid mid 0 {vdd/2}
vp1 outp1 mid 0
vn1 outn1 mid 0
vp2 outp2 mid 0
vn2 outn2 mid 0

* a copy with static complementary inputs for the output resistance, since the flops have no
* defined state in a DC analysis
vdds vdds 0 {vdd}
vbgp bgps 0 0.8
xrbgs bgps bgms 0 sky130_fd_pr__res_high_po_0p35 l=79.5 mult=1
vbgss bgms 0 0
fibs vdds ibiass vbgss 1
xstatic vdds 0 soutp1 soutn1 soutp2 soutn2 ibiass vdds 0 dac
vsp1 soutp1 mid 0
vsn1 soutn1 mid 0
vsp2 soutp2 mid 0
vsn2 soutn2 mid 0

.control
save v(vdd) v(b) i(vp1) i(vn1) i(vp2) i(vn2) i(vdd) i(vbgs) i(vsp1) i(vsn1)
tran 2p 41n
let half = mean(v(vdd))/2
let i1 = (i(vp1) - i(vn1))/2
let i2 = (i(vp2) - i(vn2))/2
let cm = i(vp1) + i(vn1) + i(vp2) + i(vn2)

* edges of b after the flop has started
meas tran trise when v(b)=half rise=3
meas tran tfall when v(b)=half fall=3
meas tran i1_high avg i1 from=trise+3n to=trise+4.5n
meas tran i2_high avg i2 from=trise+3n to=trise+4.5n
meas tran i1_low avg i1 from=tfall+3n to=tfall+4.5n
meas tran i2_low avg i2 from=tfall+3n to=tfall+4.5n
let i1_ua = (i1_high - i1_low)/2*1e6
let i2_ua = (i2_high - i2_low)/2*1e6
let ratio = i1_ua/i2_ua
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "ratio = $&ratio"

* settling to 2% of the final current, for both edges and both outputs
let e1r = abs(i1 - i1_high)/abs(i1_high)
let e2r = abs(i2 - i2_high)/abs(i2_high)
let e1f = abs(i1 - i1_low)/abs(i1_low)
let e2f = abs(i2 - i2_low)/abs(i2_low)
meas tran s1r when e1r=0.02 fall=last from=trise to=trise+4n
meas tran s2r when e2r=0.02 fall=last from=trise to=trise+4n
meas tran s1f when e1f=0.02 fall=last from=tfall to=tfall+4n
meas tran s2f when e2f=0.02 fall=last from=tfall to=tfall+4n
let settle_rise = (max(s1r, s2r) - trise)*1e9
let settle_fall = (max(s1f, s2f) - tfall)*1e9
echo "settle_ns = $&settle_rise"
echo "settle_ns = $&settle_fall"

* delay from b to the zero crossing of the output current
meas tran z1r when i1=0 rise=1 from=trise
meas tran z1f when i1=0 fall=1 from=tfall
let delay_rise = (z1r - trise)*1e9
let delay_fall = (z1f - tfall)*1e9
echo "delay_ns = $&delay_rise"
echo "delay_ns = $&delay_fall"

* common-mode current over whole cycles, and supply current of the cell
meas tran cm_avg avg cm from=20n to=40n
meas tran idd_avg avg i(vdd) from=20n to=40n
meas tran ibg_avg avg i(vbgs) from=20n to=40n
let cm_ua = cm_avg*1e6
echo "cm_ua = $&cm_ua"
let idd_ua = -idd_avg*1e6 - ibg_avg*1e6
echo "idd_ua = $&idd_ua"

* output resistance of each side of pair 1, one switch on and one off
dc vsp1 -0.05 0.05 0.1
let rp1 = 0.1/(i(vsp1)[0] - i(vsp1)[1])/1e6
echo "rout_mohm = $&rp1"
dc vsn1 -0.05 0.05 0.1
let rn1 = 0.1/(i(vsn1)[0] - i(vsn1)[1])/1e6
echo "rout_mohm = $&rn1"
.endc
.end
