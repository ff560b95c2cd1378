v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -320 0 0 {name=p9 lab=sensep}
C {ipin.sym} -300 -300 0 0 {name=p10 lab=sensen}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 10 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MT1 W=40 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {split tails, 100 uA each} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MT2 W=40 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M1 W=80 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=sp}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lvt pair for tail headroom} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M2 W=80 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 30 0 1 {name=l18 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=RS L=5.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1300 30 0 1 {name=l22 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {degeneration, no dc current} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l24 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1580 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MPB W=1 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 30 0 1 {name=l29 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1840 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {cascode gate, 0.3 V below load drain} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MPP W=24 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=ptp}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 260 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {cmfb load share, 60 uA} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 260 0 0 {name=MCP W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l36 sig_type=std_logic lab=ptp}
C {lab_pin.sym} 280 290 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 260 0 0 {name=l38 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 280 260 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MPN W=24 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 290 0 1 {name=l41 sig_type=std_logic lab=ptn}
C {lab_pin.sym} 500 260 0 0 {name=l42 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 540 260 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 260 0 0 {name=MCN W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l44 sig_type=std_logic lab=ptn}
C {lab_pin.sym} 800 290 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 760 260 0 0 {name=l46 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 800 260 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {capa.sym} 1040 260 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1040 230 0 1 {name=l48 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 290 0 1 {name=l49 sig_type=std_logic lab=vss}
T {wire load estimate} 980 310 0 0 0.2 0.2 {}
C {capa.sym} 1300 260 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1300 230 0 1 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 290 0 1 {name=l51 sig_type=std_logic lab=vss}
T {wire load estimate} 1240 310 0 0 0.2 0.2 {}
C {capa.sym} 1560 260 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1560 230 0 1 {name=l52 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1560 290 0 1 {name=l53 sig_type=std_logic lab=vss}
T {wire load estimate} 1500 310 0 0 0.2 0.2 {}
C {capa.sym} 1820 260 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1820 230 0 1 {name=l54 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1820 290 0 1 {name=l55 sig_type=std_logic lab=vss}
T {wire load estimate} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MTA W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l56 sig_type=std_logic lab=ca}
C {lab_pin.sym} 20 550 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 520 0 1 {name=l59 sig_type=std_logic lab=vss}
T {cmfb tails, 30 uA each} -60 570 0 0 0.2 0.2 {}
T {sense gates on their own pins, so a bench can open the common-mode loop. Tie them to outp and outn one level up} 440 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MTB W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l60 sig_type=std_logic lab=cb}
C {lab_pin.sym} 280 550 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 520 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 520 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 520 0 0 {name=MA1 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l64 sig_type=std_logic lab=cx}
C {lab_pin.sym} 540 550 0 1 {name=l65 sig_type=std_logic lab=ca}
C {lab_pin.sym} 500 520 0 0 {name=l66 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 540 520 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 520 0 0 {name=MA2 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l68 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 800 550 0 1 {name=l69 sig_type=std_logic lab=ca}
C {lab_pin.sym} 760 520 0 0 {name=l70 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 520 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 520 0 0 {name=MB1 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l72 sig_type=std_logic lab=cx}
C {lab_pin.sym} 1060 550 0 1 {name=l73 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1020 520 0 0 {name=l74 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 1060 520 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 520 0 0 {name=MB2 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=l76 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1320 550 0 1 {name=l77 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1280 520 0 0 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 520 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=MPX W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 550 0 1 {name=l81 sig_type=std_logic lab=cx}
C {lab_pin.sym} 1540 520 0 0 {name=l82 sig_type=std_logic lab=cx}
C {lab_pin.sym} 1580 520 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 520 0 0 {name=MPY W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 490 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 550 0 1 {name=l85 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1800 520 0 0 {name=l86 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1840 520 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {diode on the vcm side} 1760 570 0 0 0.2 0.2 {}
C {capa.sym} 0 780 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 750 0 1 {name=l88 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 0 810 0 1 {name=l89 sig_type=std_logic lab=vss}
T {wire load estimate} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 780 0 0 {name=MNF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l90 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 280 810 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 780 0 0 {name=l92 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 780 0 1 {name=l93 sig_type=std_logic lab=vss}
T {fixed-share gate, 10 uA} 200 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 780 0 0 {name=MPD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l94 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 540 750 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 780 0 0 {name=l96 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 540 780 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 780 0 0 {name=MPFP W=12.5 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 810 0 1 {name=l98 sig_type=std_logic lab=ptp}
C {lab_pin.sym} 800 750 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 780 0 0 {name=l100 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 800 780 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {fixed load share, 31 uA, so the cmfb mirror ratio stays 2 and its pole stays high} 720 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MPFN W=12.5 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l102 sig_type=std_logic lab=ptn}
C {lab_pin.sym} 1060 750 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 780 0 0 {name=l104 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 1060 780 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {capa.sym} 1300 780 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1300 750 0 1 {name=l106 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 1300 810 0 1 {name=l107 sig_type=std_logic lab=vss}
T {wire load estimate} 1240 830 0 0 0.2 0.2 {}
