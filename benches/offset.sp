comparator input-referred offset, one mismatch sample

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* bench clock at 200 MHz with 50 ps edges, buffered as in the modulator
vclock clock 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclockbuf clock vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xclockinv clock vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_1

* input through 4 kohm each side at 1.2 V common mode
* the first edge decides a 100 mV input, the second the test input; the search sets both
vcommon common 0 1.2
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
