compress: large-signal Gm of gm_res at 100 mV and 200 mV peak differential against its small-signal Gm

* bias feed, a fixed voltage across res_high_po
vbg bgp 0 0.8
xrbg bgp bgm 0 sky130_fd_pr__res_high_po_0p35 l=79.3 mult=1
vbgs bgm 0 0
fib vdd ibias vbgs 1

vdd vdd 0 {vdd}

* 50 MHz sine at the node common mode through the 100 ohm differential source of a node
.param amp=0.1
vp sp cmin sin(0 {amp} 50e6)
vn sn cmin sin(0 {-amp} 50e6)
vcmin cmin 0 {vdd/2}
rsp sp inp 50
rsn sn inn 50

* outputs held at the node common mode by ammeters, loads biased by the replica as in gr
xdut inp inn outp outn prep prep ibias vdd 0 gm_res
vop outp 0 {vdd/2}
von outn 0 {vdd/2}

* The output current fundamental over ten periods, after two periods of settling, is taken at
* 100, 50 and 10 mV per side. Every run uses the same projection, so its errors cancel in the ratios.
.control
save i(vop) i(von) v(inp) v(inn)

* 200 mV peak differential
tran 10p 240n 40n
linearize i(vop) i(von) v(inp) v(inn)
let w = 2*pi*50e6
let iout = (i(vop) - i(von))/2
let vd = v(inp) - v(inn)
let ic = mean(iout*cos(w*time))
let is = mean(iout*sin(w*time))
let vc = mean(vd*cos(w*time))
let vs = mean(vd*sin(w*time))
let glarge = sqrt((ic^2 + is^2)/(vc^2 + vs^2))
set glarge = $&glarge

* 100 mV peak differential
alterparam amp=0.05
reset
tran 10p 240n 40n
linearize i(vop) i(von) v(inp) v(inn)
let w = 2*pi*50e6
let iout = (i(vop) - i(von))/2
let vd = v(inp) - v(inn)
let ic = mean(iout*cos(w*time))
let is = mean(iout*sin(w*time))
let vc = mean(vd*cos(w*time))
let vs = mean(vd*sin(w*time))
let gmiddle = sqrt((ic^2 + is^2)/(vc^2 + vs^2))
set gmiddle = $&gmiddle

* small-signal reference, 20 mV peak differential
alterparam amp=0.01
reset
tran 10p 240n 40n
linearize i(vop) i(von) v(inp) v(inn)
let w = 2*pi*50e6
let iout = (i(vop) - i(von))/2
let vd = v(inp) - v(inn)
let ic = mean(iout*cos(w*time))
let is = mean(iout*sin(w*time))
let vc = mean(vd*cos(w*time))
let vs = mean(vd*sin(w*time))
let gsmall = sqrt((ic^2 + is^2)/(vc^2 + vs^2))
let drop = 100*(1 - $glarge/gsmall)
let drop_middle = 100*(1 - $gmiddle/gsmall)
let gm_us = 1e6*gsmall
echo "gm_res_us = $&gm_us"
echo "gm_drop_pct = $&drop"
echo "gm_drop_100_pct = $&drop_middle"
.endc
.end
