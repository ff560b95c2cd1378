gm_sum characterisation: summing gains, input capacitance, direct path, settling, common mode and offset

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

* node pairs at vdd/2, differential drive through 100 ohm per input
.param swing=0
vmid mid 0 {vdd/2}
vd1 d1 0 dc 0 ac 0 sin(0 {swing} 50meg)
vd2 d2 0 dc 0 ac 0
e1p a1p mid d1 0 0.5
e1n a1n mid d1 0 -0.5
e2p a2p mid d2 0 0.5
e2n a2n mid d2 0 -0.5
vi1p a1p c1p 0 ac 1
r1p c1p v1p 100
r1n a1n v1n 100
r2p a2p v2p 100
r2n a2n v2n 100

* comparator input as the load
xdut v1p v1n v2p v2n b outp outn ibias vdd 0 gm_sum
cp outp 0 20f
cn outn 0 20f

.control
save v(vdd) v(b) v(outp) v(outn) v(v1p) v(v1n) i(vdd) i(vbgs) i(vi1p)

* gains around zero input, small-signal
* The toggle flop has no settled state at DC and can flip between the points of a DC sweep, which
* adds the direct step to the gain, so the gains come from one operating point.
alter @vi1p[acmag] = 0
alter @vd1[acmag] = 1
ac lin 1 1k 1k
let gain_v1 = real(v(outp) - v(outn))
echo "gain_v1 = $&gain_v1"
set gain1 = $&gain_v1
alter @vd1[acmag] = 0
alter @vd2[acmag] = 1
ac lin 1 1k 1k
let gain_v2 = real(v(outp) - v(outn))
echo "gain_v2 = $&gain_v2"
set gain2 = $&gain_v2
alter @vd2[acmag] = 0
alter @vi1p[acmag] = 1

* input capacitance of v1p at the notch frequency
ac lin 1 50meg 50meg
let cin_ff = abs(imag(i(vi1p)))/(2*pi*50e6)*1e15
echo "cin_ff = $&cin_ff"

* direct path steps with the flop
tran 2p 41n
let half = mean(v(vdd))/2
let y = v(outp) - v(outn)
meas tran trise when v(b)=half rise=3
meas tran tfall when v(b)=half fall=3
meas tran y_high avg y from=trise+3n to=trise+4.5n
meas tran y_low avg y from=tfall+3n to=tfall+4.5n
let direct_mv = (y_high - y_low)*1e3
echo "direct_mv = $&direct_mv"

* settling to 1 mV of the final value after each edge
let er = abs(y - y_high)
let ef = abs(y - y_low)
meas tran sr when er=1e-3 fall=last from=trise to=trise+4n
meas tran sf when ef=1e-3 fall=last from=tfall to=tfall+4n
let settle_rise = (sr - trise)*1e9
let settle_fall = (sf - tfall)*1e9
echo "settle_ns = $&settle_rise"
echo "settle_ns = $&settle_fall"

* output common mode, offset and supply current
let cm = (v(outp) + v(outn))/2
meas tran cm_avg avg cm from=20n to=40n
echo "out_cm = $&cm_avg"
let offset_mv = (y_high + y_low)/($gain1 + $gain2)*1e3
echo "offset_mv = $&offset_mv"
meas tran idd_avg avg i(vdd) from=20n to=40n
meas tran ibg_avg avg i(vbgs) from=20n to=40n
let idd_ua = -idd_avg*1e6 - ibg_avg*1e6
echo "idd_ua = $&idd_ua"

* input admittance of the V1 pair, current into v1p over the differential voltage, at 10 mV and
* 200 mV peak differential
* The fundamental is taken over ten periods after two of settling. The bit toggles at 100 MHz,
* which has no 50 MHz part over whole periods.
foreach amplitude 0.01 0.2
  alterparam swing = $amplitude
  reset
  tran 10p 240n 40n
  linearize v(v1p) v(v1n) i(vi1p)
  let w = 2*pi*50e6
  let vd = v(v1p) - v(v1n)
  let ic = mean(i(vi1p)*cos(w*time))
  let is = mean(i(vi1p)*sin(w*time))
  let vc = mean(vd*cos(w*time))
  let vs = mean(vd*sin(w*time))
  let susceptance = 1e6*(ic*vs - is*vc)/(vc^2 + vs^2)
  let conductance = 1e6*(ic*vc + is*vs)/(vc^2 + vs^2)
  echo "susceptance_us = $&susceptance"
  echo "conductance_us = $&conductance"
  destroy
end
.endc
.end
