v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR W=8.34 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10 uA reference} 40 40 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=CIB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=vss}
T {wire load estimate} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1P W=42 L=1.1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=v1p}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=s1p}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=vss}
T {input pair, long for offset} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT1P W=56.9 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=s1p}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vss}
T {split tail, 68 uA} 1240 40 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=CWS1P m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -30 0 1 {name=l15 lab=s1p}
C {lab_pin.sym} 1600 30 0 1 {name=l16 lab=vss}
T {wire load estimate} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M1N W=42 L=1.1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=v1n}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=s1n}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MT1N W=56.9 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=s1n}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 2420 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=vss}
C {capa.sym} 2800 0 0 0 {name=CWS1N m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 -30 0 1 {name=l25 lab=s1n}
C {lab_pin.sym} 2800 30 0 1 {name=l26 lab=vss}
T {wire load estimate} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RS1 W=1 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l27 lab=s1p}
C {lab_pin.sym} 0 330 0 1 {name=l28 lab=s1n}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=vss}
T {degeneration holds gs at ff_hot with the loads} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2P W=42 L=1.1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=v2p}
C {lab_pin.sym} 420 330 0 1 {name=l32 lab=s2p}
C {lab_pin.sym} 420 300 0 1 {name=l33 lab=vss}
T {input pair, long for offset} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MT2P W=56.9 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l34 lab=s2p}
C {lab_pin.sym} 780 300 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 820 330 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l37 lab=vss}
T {split tail, 68 uA} 840 340 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=CWS2P m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 270 0 1 {name=l38 lab=s2p}
C {lab_pin.sym} 1200 330 0 1 {name=l39 lab=vss}
T {wire load estimate} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=M2N W=42 L=1.1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l40 lab=outp}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=v2n}
C {lab_pin.sym} 1620 330 0 1 {name=l42 lab=s2n}
C {lab_pin.sym} 1620 300 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MT2N W=56.9 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l44 lab=s2n}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 2020 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l47 lab=vss}
C {capa.sym} 2400 300 0 0 {name=CWS2N m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 270 0 1 {name=l48 lab=s2n}
C {lab_pin.sym} 2400 330 0 1 {name=l49 lab=vss}
T {wire load estimate} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 300 0 0 {name=RS2 W=1 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 270 0 1 {name=l50 lab=s2p}
C {lab_pin.sym} 2800 330 0 1 {name=l51 lab=s2n}
C {lab_pin.sym} 2780 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=b}
C {lab_pin.sym} 20 630 0 1 {name=l55 lab=bb}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l57 lab=bb}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=b}
C {lab_pin.sym} 420 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MDP W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 780 600 0 0 {name=l62 lab=b}
C {lab_pin.sym} 820 630 0 1 {name=l63 lab=sd}
C {lab_pin.sym} 820 600 0 1 {name=l64 lab=vss}
T {direct path, b high pulls outp down} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MDN W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=bb}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=sd}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MTD W=10.7 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l69 lab=sd}
C {lab_pin.sym} 1580 600 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 1620 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l72 lab=vss}
T {I RL of 53 mV} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RLP W=4 L=51.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2000 630 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 1980 600 0 0 {name=l75 lab=vss}
T {wide load for matching, output near 1.2 V} 2040 640 0 0 0.2 0.2 {}
C {capa.sym} 2400 600 0 0 {name=CWOP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 570 0 1 {name=l76 lab=outp}
C {lab_pin.sym} 2400 630 0 1 {name=l77 lab=vss}
T {wire load estimate} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=RLN W=4 L=51.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 570 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 2800 630 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 2780 600 0 0 {name=l80 lab=vss}
C {capa.sym} 0 900 0 0 {name=CWON m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 0 930 0 1 {name=l82 lab=vss}
T {wire load estimate} 40 940 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=v1p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=v1n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=v2p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=v2n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b}
C {opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
