comparator input-referred offset, one mismatch sample

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* bench clock at 200 MHz with 50 ps edges, buffered as in the modulator
vclock clock 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclockbuf clock vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xclockinv clock vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_1

* gm_sum biased as in the loop, with its inputs at the nodes' common mode, gives the loop's common
* mode at the comparator input, and the first operating point sets vcommon to it. The bit, held low,
* moves only the difference. It has a supply of its own, as in the comparator bench.
vsumsupply sumsupply 0 {vdd}
ebandgap bandgap 0 sumsupply 0 {0.8/vdd}
xrref bandgap refsense 0 sky130_fd_pr__res_high_po_0p35 l=39.2 mult=1
vrefsense refsense 0 0
fref sumsupply iref vrefsense 1
xbias iref ib_gmin ib_gf ib_gr ib_cmfb ib_qenh ib_dac ib_sum vcm sumsupply vss bias
xsum vcm vcm vcm vcm vss sump sumn ib_sum sumsupply vss gm_sum

* input through 4 kohm each side at that common mode
* the first edge decides a 100 mV input, the second the test input; the search sets both
vcommon common 0 0
vinp sourcep common pwl(0 0 10n 0)
vinn sourcen common pwl(0 0 10n 0)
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
* the loop's common mode at the comparator input
op
let level = (v(sump) + v(sumn)) / 2
set inputcommon = "$&level"
echo "input_cm_v = $inputcommon"
alter vcommon dc = $inputcommon
destroy all

save v(vdd) v(q)

* binary search for the trip point, once after a high and once after a low decision
* search state is kept in shell variables, because each run opens a new plot
set found = 0
set trips = 0
foreach before 0.1 -0.1
  set low = -0.05
  set high = 0.05
  set bounded = 1
  set step = 0
  repeat 16
    let test = ($low + $high) / 2
    if $step = 0
      let test = $low
    end
    if $step = 1
      let test = $high
    end
    let bp = $before / 2
    let tp = test / 2
    let bn = -bp
    let tn = -tp
    alter @vinp[pwl] = [ 0 $&bp 5.5n $&bp 5.55n $&tp 10n $&tp ]
    alter @vinn[pwl] = [ 0 $&bn 5.5n $&bn 5.55n $&tn 10n $&tn ]
    tran 5p 10n
    let decided = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2

    * the bounds must decide opposite ways, else the offset lies outside the search
    if $step = 0
      if decided
        set bounded = 0
      end
    end
    if $step = 1
      if not decided
        set bounded = 0
      end
    end
    if $step > 1
      if decided
        set high = "$&test"
      else
        set low = "$&test"
      end
    end
    let next = $step + 1
    set step = "$&next"
    destroy
  end
  let sum = $trips + ($low + $high) / 2
  set trips = "$&sum"
  let count = $found + $bounded
  set found = "$&count"
  if $before > 0
    let first = ($low + $high) / 2
    set afterhigh = "$&first"
  else
    let second = ($low + $high) / 2
    set afterlow = "$&second"
  end
end

if $found = 2
  let offset = 500 * $trips
  let hysteresis = 1000 * ($afterhigh - $afterlow)
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
else
  echo "offset outside the 50 mV search range"
end
.endc
.end
