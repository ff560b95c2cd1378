v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RN W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {I R near 0.26 V at every corner, since ibias goes as 1/R} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNRC W=3.99 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l4 lab=nbias}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=nr}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNR W=3.99 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=nr}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vss}
T {10 uA reference, 2 units} 840 40 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=CIB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 1 {name=l12 lab=ibias}
C {lab_pin.sym} 1200 30 0 1 {name=l13 lab=vss}
T {wire load estimate} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MT1 W=18 L=2 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l14 lab=t1}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 1620 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l17 lab=vss}
T {9 units} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MT1C W=18 L=0.5 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l18 lab=cs1}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 2020 30 0 1 {name=l20 lab=t1}
C {lab_pin.sym} 2020 0 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MT2 W=14 L=2 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l22 lab=t2}
C {lab_pin.sym} 2380 0 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 2420 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l25 lab=vss}
T {7 units} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MT2C W=14 L=0.5 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l26 lab=cs2}
C {lab_pin.sym} 2780 0 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 2820 30 0 1 {name=l28 lab=t2}
C {lab_pin.sym} 2820 0 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MTP W=1.976 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l30 lab=tp}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 20 330 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l33 lab=vss}
T {1.2% narrow to trim the common-mode current} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MTPC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l34 lab=pm}
C {lab_pin.sym} 380 300 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 420 330 0 1 {name=l36 lab=tp}
C {lab_pin.sym} 420 300 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RP W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 1 {name=l38 lab=pbias}
C {lab_pin.sym} 800 330 0 1 {name=l39 lab=pm}
C {lab_pin.sym} 780 300 0 0 {name=l40 lab=vss}
T {I R near 0.3 V} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MPRC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=pr}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=pm}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=pbias}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MPR W=2 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1620 330 0 1 {name=l47 lab=pr}
C {lab_pin.sym} 1620 300 0 1 {name=l48 lab=vdd}
T {2 half units} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MS_outp1 W=9 L=2 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 2020 330 0 1 {name=l51 lab=s_outp1}
C {lab_pin.sym} 2020 300 0 1 {name=l52 lab=vdd}
T {9 half units} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MS_outp1C W=9 L=0.5 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l53 lab=s_outp1}
C {lab_pin.sym} 2380 300 0 0 {name=l54 lab=pm}
C {lab_pin.sym} 2420 330 0 1 {name=l55 lab=outp1}
C {lab_pin.sym} 2420 300 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MS_outn1 W=9 L=2 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2780 300 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 2820 330 0 1 {name=l59 lab=s_outn1}
C {lab_pin.sym} 2820 300 0 1 {name=l60 lab=vdd}
T {9 half units} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MS_outn1C W=9 L=0.5 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=s_outn1}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=pm}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=outn1}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MS_outp2 W=7 L=2 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=s_outp2}
C {lab_pin.sym} 420 600 0 1 {name=l68 lab=vdd}
T {7 half units} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MS_outp2C W=7 L=0.5 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l69 lab=s_outp2}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=pm}
C {lab_pin.sym} 820 630 0 1 {name=l71 lab=outp2}
C {lab_pin.sym} 820 600 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MS_outn2 W=7 L=2 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 1220 630 0 1 {name=l75 lab=s_outn2}
C {lab_pin.sym} 1220 600 0 1 {name=l76 lab=vdd}
T {7 half units} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MS_outn2C W=7 L=0.5 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l77 lab=s_outn2}
C {lab_pin.sym} 1580 600 0 0 {name=l78 lab=pm}
C {lab_pin.sym} 1620 630 0 1 {name=l79 lab=outn2}
C {lab_pin.sym} 1620 600 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MSW1P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l81 lab=outp1}
C {lab_pin.sym} 1980 600 0 0 {name=l82 lab=dp}
C {lab_pin.sym} 2020 630 0 1 {name=l83 lab=cs1}
C {lab_pin.sym} 2020 600 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=MSW1N W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l85 lab=outn1}
C {lab_pin.sym} 2380 600 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 2420 630 0 1 {name=l87 lab=cs1}
C {lab_pin.sym} 2420 600 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 600 0 0 {name=MSW2P W=1.56 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l89 lab=outp2}
C {lab_pin.sym} 2780 600 0 0 {name=l90 lab=dp}
C {lab_pin.sym} 2820 630 0 1 {name=l91 lab=cs2}
C {lab_pin.sym} 2820 600 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MSW2N W=1.56 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l93 lab=outn2}
C {lab_pin.sym} -20 900 0 0 {name=l94 lab=dn}
C {lab_pin.sym} 20 930 0 1 {name=l95 lab=cs2}
C {lab_pin.sym} 20 900 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MPH W=4 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l98 lab=pbias}
C {lab_pin.sym} 420 930 0 1 {name=l99 lab=ph}
C {lab_pin.sym} 420 900 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MPHC W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l101 lab=ph}
C {lab_pin.sym} 780 900 0 0 {name=l102 lab=pm}
C {lab_pin.sym} 820 930 0 1 {name=l103 lab=vr}
C {lab_pin.sym} 820 900 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RH W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 1 {name=l105 lab=vr}
C {lab_pin.sym} 1200 930 0 1 {name=l106 lab=hd}
C {lab_pin.sym} 1180 900 0 0 {name=l107 lab=vss}
T {vr near 1.35 V keeps the on switch saturated with its source near 0.45 V} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MH W=0.42 L=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l108 lab=hd}
C {lab_pin.sym} 1580 900 0 0 {name=l109 lab=hd}
C {lab_pin.sym} 1620 930 0 1 {name=l110 lab=stack}
C {lab_pin.sym} 1620 900 0 1 {name=l111 lab=vss}
T {switch replica, double current density} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=RL W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 1 {name=l112 lab=stack}
C {lab_pin.sym} 2000 930 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1980 900 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CH model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 1 {name=l115 lab=vh}
C {lab_pin.sym} 2400 930 0 1 {name=l116 lab=vss}
T {rail decoupling, recovery 0.6 ns with the shunt} 2440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MDDNP W=3 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l125 lab=vh}
C {lab_pin.sym} 380 1200 0 0 {name=l126 lab=bb}
C {lab_pin.sym} 420 1230 0 1 {name=l127 lab=dn}
C {lab_pin.sym} 420 1200 0 1 {name=l128 lab=vdd}
T {pull-up to vh, limited swing} 440 1240 0 0 0.2 0.2 {}
T {dn and dp driven alike, so both edges of b give the same error charge} 440 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MDDNN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l129 lab=dn}
C {lab_pin.sym} 780 1200 0 0 {name=l130 lab=bb}
C {lab_pin.sym} 820 1230 0 1 {name=l131 lab=dnx}
C {lab_pin.sym} 820 1200 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MDDNG W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l133 lab=dnx}
C {lab_pin.sym} 1180 1200 0 0 {name=l134 lab=dp}
C {lab_pin.sym} 1220 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l136 lab=vss}
T {pull-down, make before break} 1240 1240 0 0 0.2 0.2 {}
C {capa.sym} 1600 1200 0 0 {name=CWDN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1170 0 1 {name=l137 lab=dn}
C {lab_pin.sym} 1600 1230 0 1 {name=l138 lab=vss}
T {wire load estimate} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=MDDPP W=3 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l139 lab=vh}
C {lab_pin.sym} 1980 1200 0 0 {name=l140 lab=b}
C {lab_pin.sym} 2020 1230 0 1 {name=l141 lab=dp}
C {lab_pin.sym} 2020 1200 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MDDPN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l143 lab=dp}
C {lab_pin.sym} 2380 1200 0 0 {name=l144 lab=b}
C {lab_pin.sym} 2420 1230 0 1 {name=l145 lab=dpx}
C {lab_pin.sym} 2420 1200 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MDDPG W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l147 lab=dpx}
C {lab_pin.sym} 2780 1200 0 0 {name=l148 lab=dn}
C {lab_pin.sym} 2820 1230 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l150 lab=vss}
C {capa.sym} 0 1500 0 0 {name=CWDP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 0 1 {name=l151 lab=dp}
C {lab_pin.sym} 0 1530 0 1 {name=l152 lab=vss}
T {wire load estimate} 40 1540 0 0 0.2 0.2 {}
C {capa.sym} 400 1500 0 0 {name=CWCS1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1470 0 1 {name=l153 lab=cs1}
C {lab_pin.sym} 400 1530 0 1 {name=l154 lab=vss}
T {wire load estimate} 440 1540 0 0 0.2 0.2 {}
C {capa.sym} 800 1500 0 0 {name=CWCS2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1470 0 1 {name=l155 lab=cs2}
C {lab_pin.sym} 800 1530 0 1 {name=l156 lab=vss}
T {wire load estimate} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MRD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l200 lab=vr}
C {lab_pin.sym} -20 1800 0 0 {name=l201 lab=vg}
C {lab_pin.sym} 20 1830 0 1 {name=l202 lab=vg}
C {lab_pin.sym} 20 1800 0 1 {name=l203 lab=vdd}
T {replica of one shunt finger at its current density} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MRSC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l210 lab=vg}
C {lab_pin.sym} 380 1800 0 0 {name=l211 lab=ibias}
C {lab_pin.sym} 420 1830 0 1 {name=l212 lab=gs}
C {lab_pin.sym} 420 1800 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MRS W=1.995 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l220 lab=gs}
C {lab_pin.sym} 780 1800 0 0 {name=l221 lab=nbias}
C {lab_pin.sym} 820 1830 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l223 lab=vss}
T {1 unit, the replica current} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=MSH W=16 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l230 lab=vh}
C {lab_pin.sym} 1180 1800 0 0 {name=l231 lab=vg}
C {lab_pin.sym} 1220 1830 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l233 lab=vdd}
T {shunt follower, 16 fingers, 1.4 kohm at 80 uA} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1800 0 0 {name=MPS W=32 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l241 lab=pbias}
C {lab_pin.sym} 1620 1830 0 1 {name=l242 lab=vh}
C {lab_pin.sym} 1620 1800 0 1 {name=l243 lab=vdd}
T {32 half units, no cascode for headroom at 1.71 V} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1800 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l250 lab=vg}
C {lab_pin.sym} 2000 1830 0 1 {name=l251 lab=vss}
T {holds vg against the shunt gate coupling} 2040 1840 0 0 0.2 0.2 {}
T {vh follows vr within 30 mV and recovers from a driver edge within a period, so the charge of each period does not depend on earlier bits} 0 1900 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=b}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=bb}
C {opin.sym} -400 40 0 0 {name=p2 lab=outp1}
C {opin.sym} -400 80 0 0 {name=p3 lab=outn1}
C {opin.sym} -400 120 0 0 {name=p4 lab=outp2}
C {opin.sym} -400 160 0 0 {name=p5 lab=outn2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
