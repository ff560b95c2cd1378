chain_offset: gm_sum with the comparator, offset referred to the comparator input, one mismatch sample

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* bias feed, a fixed voltage across res_high_po
vbg bgp 0 0.8
xrbg bgp bgm 0 sky130_fd_pr__res_high_po_0p35 l=79.5 mult=1
vbgs bgm 0 0
fib vdd ibias vbgs 1

* bench clock at 200 MHz with 50 ps edges, buffered as in the modulator
vclock clock 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclockbuf clock vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xclockinv clock vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_1

* V1 and V2 at vdd/2 take the same differential input, each side through 1 kohm, which is about
* the impedance of the 3 pF node capacitance at fs/4
* the first edge decides the level before and the second the test input, both set by the search
vmid mid 0 {vdd/2}
vtestp sourcep mid pwl(0 0 10n 0)
vtestn sourcen mid pwl(0 0 10n 0)
r1p sourcep v1p 1k
r1n sourcen v1n 1k
r2p sourcep v2p 1k
r2n sourcen v2n 1k

* the direct path's bit comes from a kit inverter, a full CMOS level as the flop gives it in the
* modulator, and bitset = 1 holds b high
vbitset bitset 0 0
blevel level vss v = v(vdd, vss) * (1 - v(bitset))
xbitdrive level vss vss vdd vdd b sky130_fd_sc_hd__clkinv_1

* summing transconductors, comparator, latch and retiming flop, wired as in the modulator
xsum v1p v1n v2p v2n b yp yn ibias vdd vss gm_sum
xlatch yp yn clk decisionp decisionn vdd vss strongarm
xhold decisionn decisionp q qb vdd vss srlatch
xretime clkb q vss vss vdd vdd bit sky130_fd_sc_hd__dfxtp_1
cbit bit 0 5f

.control
* gm_sum sets the comparator's input common mode, as in the loop
op
let level = (v(yp) + v(yn)) / 2
echo "input_cm_v = $&level"
destroy all

save v(vdd) v(q) v(yp) v(yn)

* gain from the shared input to the comparator input, from the settled summer output before the
* second edge at +10 mV and -10 mV
set slopes = 0
foreach level 0.01 -0.01
  let hp = $level / 2
  let hn = -hp
  alter @vtestp[pwl] = [ 0 $&hp 10n $&hp ]
  alter @vtestn[pwl] = [ 0 $&hn 10n $&hn ]
  tran 5p 7.5n
  let y = v(yp) - v(yn)
  let window = (time ge 7n) and (time le 7.45n)
  let settled = mean(y * window) / mean(window)
  let sum = $slopes + settled / 0.02 * ($level / 0.01)
  set slopes = "$&sum"
  destroy
end

* binary search for the trip point with the bit high after a high decision, then with the bit
* low after a low decision, as the loop holds them
* The direct path adds -p1 units for a high bit and +p1 units for a low one, so the mean of the
* two trip points leaves it out.
* search state is kept in shell variables, because each run opens a new plot
set found = 0
set trips = 0
foreach bit 1 0
  alter vbitset dc = $bit
  let before = 0.05 * (2 * $bit - 1)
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
    let bp = before / 2
    let tp = test / 2
    let bn = -bp
    let tn = -tp
    alter @vtestp[pwl] = [ 0 $&bp 5.5n $&bp 5.55n $&tp 10n $&tp ]
    alter @vtestn[pwl] = [ 0 $&bn 5.5n $&bn 5.55n $&tn 10n $&tn ]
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
  if $bit = 1
    let first = ($low + $high) / 2
    set bithigh = "$&first"
  else
    let second = ($low + $high) / 2
    set bitlow = "$&second"
  end
end

if $found = 2
  let offset = 500 * $slopes * $trips
  let direct = 1000 * $slopes * ($bitlow - $bithigh)
  echo "offset_mv = $&offset"
  echo "gain_vv = $slopes"
  echo "direct_mv = $&direct"
else
  echo "offset outside the 50 mV search range"
end
.endc
.end
