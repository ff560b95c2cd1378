comparator resolve time for 1 mV, after a decision the other way

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* bench clock at 200 MHz with 50 ps edges, buffered as in the modulator
vclock clock 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclockbuf clock vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xclockinv clock vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_1

* input through 4 kohm each side at 1.2 V common mode
* the sign alternates each cycle (+1, -1, +1, -1 mV at the edges at 2.5, 7.5, 12.5 and 17.5 ns)
vinp sourcep 0 pwl(0 1.2005 5.5n 1.2005 5.55n 1.1995 10.5n 1.1995 10.55n 1.2005 15.5n 1.2005 15.55n 1.1995)
vinn sourcen 0 pwl(0 1.1995 5.5n 1.1995 5.55n 1.2005 10.5n 1.2005 10.55n 1.1995 15.5n 1.1995 15.55n 1.2005)
rinp sourcep inp 4k
rinn sourcen inn 4k
cinp inp 0 20f
cinn inn 0 20f

* comparator, latch and retiming flop
xlatch inp inn clk outp outn vdd vss strongarm
xhold outn outp q qb vdd vss srlatch
xretime clkb q vss vss vdd vdd bit sky130_fd_sc_hd__dfxtp_1
cbit bit 0 5f

.control
save v(vdd) v(clk) v(q) v(bit) v(inp) v(inn) i(vvdd)
tran 2p 22.5n
let half = v(vdd)[0] / 2

* +1 mV at the third edge, q must rise
let tedge = -1
let tq = -1
meas tran tedge when v(clk)=$&half rise=3
meas tran tq when v(q)=$&half rise=1 td=12n
if tedge > 0 and tq > tedge and tq < tedge + 5n
  let resolve = (tq - tedge) * 1e9
  echo "resolve_ns = $&resolve"
else
  echo "no decision for +1 mV"
end

* -1 mV at the fourth edge, q must fall
let tedge = -1
let tq = -1
meas tran tedge when v(clk)=$&half rise=4
meas tran tq when v(q)=$&half fall=1 td=17n
if tedge > 0 and tq > tedge and tq < tedge + 5n
  let resolve = (tq - tedge) * 1e9
  echo "resolve_ns = $&resolve"
else
  echo "no decision for -1 mV"
end

* supply current over the two measured cycles
meas tran iavg avg i(vvdd) from=12.5n to=22.5n
let supply = -iavg * 1e6
echo "supply_ua = $&supply"
.endc
.end
