im3: gm_in two-tone intermodulation at 100 mV peak differential per tone

* bias feed, a fixed voltage across res_high_po
vbg bgp 0 0.8
xrbg bgp bgm 0 sky130_fd_pr__res_high_po_0p35 l=79.3 mult=1
vbgs bgm 0 0
fib vdd ibias vbgs 1

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* two tones through a 100 ohm differential source at 0.9 V common mode
vp1 sp ap sin(0 0.05 49.5e6)
vp2 ap cmin sin(0 0.05 50.5e6)
vn1 sn an sin(0 -0.05 49.5e6)
vn2 an cmin sin(0 -0.05 50.5e6)
vcmin cmin 0 0.9
rsp sp inp 50
rsn sn inn 50

* the closed loop holds V1 near 200 mV peak differential at full scale, and in this open bench the
* resonator would ring far beyond it near 50 MHz, so the output is terminated by the differential
* resistance that gives that swing, with the gm_sum gates and the DAC output resistance
xdut inp inn outp outn outp outn vcm ibias vdd 0 gm_in
rterm outp outn 8k
cgp outp 0 50f
cgn outn 0 50f
rdp outp 0 1Meg
rdn outn 0 1Meg

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn) i(vdd)
op
let vds = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let margin = 1000*(vds - vdsat)
echo "tail_margin_mv = $&margin"

* settle 200 ns, then 2 us holds 99 and 101 periods of the tones
tran 20p 2.19998u 0.2u
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata im3.dat vout
.endc
.end
