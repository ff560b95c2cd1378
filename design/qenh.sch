v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=qen0}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=qen1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=qen2}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=qen3}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 10 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=ML0 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=leg0m}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {binary legs, 0.05 uA step} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -200 0 0 {name=ML0B W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -230 0 1 {name=l200 sig_type=std_logic lab=leg0m}
C {lab_pin.sym} 280 -170 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -200 0 0 {name=l202 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 -200 0 1 {name=l203 sig_type=std_logic lab=vss}
T {least leg as two 10 um devices in series. The kit model of one 0.42 by 20 um nfet_01v8 returns NaN below about -20 C at ss} 200 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MS0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=sum}
C {lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=qen0}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=ML1 W=0.84 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1060 30 0 1 {name=l18 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=qen1}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=ML2 W=1.68 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1320 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1580 30 0 1 {name=l26 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=qen2}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=ML3 W=3.36 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1840 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=sum}
C {lab_pin.sym} 20 290 0 1 {name=l34 sig_type=std_logic lab=leg3}
C {lab_pin.sym} -20 260 0 0 {name=l35 sig_type=std_logic lab=qen3}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 260 0 0 {name=MPS W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 290 0 1 {name=l38 sig_type=std_logic lab=sum}
C {lab_pin.sym} 240 260 0 0 {name=l39 sig_type=std_logic lab=sum}
C {lab_pin.sym} 280 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MPN W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 290 0 1 {name=l42 sig_type=std_logic lab=vnt}
C {lab_pin.sym} 500 260 0 0 {name=l43 sig_type=std_logic lab=sum}
C {lab_pin.sym} 540 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=MNT W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l45 sig_type=std_logic lab=vnt}
C {lab_pin.sym} 800 290 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 260 0 0 {name=l47 sig_type=std_logic lab=vnt}
C {lab_pin.sym} 800 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MPQ1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 290 0 1 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 260 0 0 {name=l51 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1060 260 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {tail-matched sources, no cm current} 980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 260 0 0 {name=MPQ2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 290 0 1 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 260 0 0 {name=l55 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1320 260 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 260 0 0 {name=MQ1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 290 0 1 {name=l58 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1540 260 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 260 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 260 0 0 {name=MQ2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 230 0 1 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1840 290 0 1 {name=l62 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1800 260 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1840 260 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 520 0 0 {name=RQ L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 1 {name=l65 sig_type=std_logic lab=qa}
C {lab_pin.sym} 0 550 0 1 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 520 0 0 {name=l67 sig_type=std_logic lab=vss}
T {degeneration, tracks resonator gm} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MQT1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l68 sig_type=std_logic lab=qa}
C {lab_pin.sym} 280 550 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 520 0 0 {name=l70 sig_type=std_logic lab=vnt}
C {lab_pin.sym} 280 520 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MQT2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l72 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 550 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 520 0 0 {name=l74 sig_type=std_logic lab=vnt}
C {lab_pin.sym} 540 520 0 1 {name=l75 sig_type=std_logic lab=vss}
