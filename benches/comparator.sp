comparator resolve time for 1 mV, after a decision the other way

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* bench clock at 200 MHz with 50 ps edges, buffered as in the modulator
vclock clock 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclockbuf clock vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xclockinv clock vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_1

* gm_sum biased as in the loop, with its inputs at the nodes' common mode, gives the loop's common
* mode at the comparator input, and the first operating point sets vcommon to it. The bit, held low,
* moves only the difference. Its own supply keeps its current out of supply_ua.
vsumsupply sumsupply 0 {vdd}
ebandgap bandgap 0 sumsupply 0 {0.8/vdd}
xrref bandgap refsense 0 sky130_fd_pr__res_high_po_0p35 l=39.2 mult=1
vrefsense refsense 0 0
fref sumsupply iref vrefsense 1
xbias iref ib_gmin ib_gf ib_gr ib_cmfb ib_qenh ib_dac ib_sum vcm sumsupply vss bias
xsum vcm vcm vcm vcm vss sump sumn ib_sum sumsupply vss gm_sum

* input through 4 kohm each side at that common mode
* the sign alternates each cycle (+1, -1, +1, -1 mV at the edges at 2.5, 7.5, 12.5 and 17.5 ns)
vcommon common 0 0
vinp sourcep common pwl(0 0.5m 5.5n 0.5m 5.55n -0.5m 10.5n -0.5m 10.55n 0.5m 15.5n 0.5m 15.55n -0.5m)
vinn sourcen common pwl(0 -0.5m 5.5n -0.5m 5.55n 0.5m 10.5n 0.5m 10.55n -0.5m 15.5n -0.5m 15.55n 0.5m)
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
* the loop's common mode at the comparator input, kept in a shell variable across plots
op
let level = (v(sump) + v(sumn)) / 2
set inputcommon = "$&level"
echo "input_cm_v = $inputcommon"
alter vcommon dc = $inputcommon
destroy all

save v(vdd) v(clk) v(clkb) v(q) v(bit) v(inp) v(inn) i(vvdd)
tran 2p 22.5n
let half = v(vdd)[0] / 2

* +1 mV at the third edge, q must rise and the flop must take it at the next falling edge
let tedge = -1
let tq = -1
let tcapture = -1
meas tran tedge when v(clk)=$&half rise=3
meas tran tq when v(q)=$&half rise=1 td=12n
meas tran tcapture when v(clkb)=$&half rise=3
meas tran bithigh find v(bit) at=16n
if tedge > 0 and tq > tedge and tq < tedge + 5n
  let resolve = (tq - tedge) * 1e9
  echo "resolve_ns = $&resolve"
  if tcapture > tq and bithigh > half
    let setup = (tcapture - tq) * 1e9
    echo "setup_ns = $&setup"
  end
else
  echo "no decision for +1 mV"
end

* -1 mV at the fourth edge, q must fall
let tedge = -1
let tq = -1
let tcapture = -1
meas tran tedge when v(clk)=$&half rise=4
meas tran tq when v(q)=$&half fall=1 td=17n
meas tran tcapture when v(clkb)=$&half rise=4
meas tran bitlow find v(bit) at=21n
if tedge > 0 and tq > tedge and tq < tedge + 5n
  let resolve = (tq - tedge) * 1e9
  echo "resolve_ns = $&resolve"
  if tcapture > tq and bitlow < half
    let setup = (tcapture - tq) * 1e9
    echo "setup_ns = $&setup"
  end
else
  echo "no decision for -1 mV"
end

* kickback into the source over the last cycle, from the applied -1 mV and common mode
let differential = v(inp) - v(inn) + 1m
let common = (v(inp) + v(inn)) / 2 - $inputcommon
meas tran diffhigh max differential from=17.5n to=22.5n
meas tran difflow min differential from=17.5n to=22.5n
meas tran commonhigh max common from=17.5n to=22.5n
meas tran commonlow min common from=17.5n to=22.5n
let kickback = 1000 * max(vecmax(diffhigh), -difflow)
let kickbackcm = 1000 * max(commonhigh, -commonlow)
echo "kickback_mv = $&kickback"
echo "kickback_cm_mv = $&kickbackcm"

* supply current over the two measured cycles
meas tran iavg avg i(vvdd) from=12.5n to=22.5n
let supply = -iavg * 1e6
echo "supply_ua = $&supply"
.endc
.end
