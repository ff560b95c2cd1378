v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=4 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode, 20 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {pmos reference current, 10 uA} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=pcas}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {cascode bias current, 10 uA} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP0 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=x0}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {mirror reference} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP0C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=x0}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=pcas}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=pbias}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPB W=1 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=pcas}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {cascode gate. Weak diode, so the mirror keeps about 0.5 V} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MP1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=x1}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MP1C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=pcas}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=ib_gmin}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=x2}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MP2C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=pcas}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=ib_gf}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MP3 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=x3}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP3C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=x3}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=ib_gr}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MP4 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1620 330 0 1 {name=l51 lab=x4}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MP4C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l53 lab=x4}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=pcas}
C {lab_pin.sym} 2020 330 0 1 {name=l55 lab=ib_cmfb}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MP5 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 2420 330 0 1 {name=l59 lab=x5}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MP5C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l61 lab=x5}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=pcas}
C {lab_pin.sym} 2820 330 0 1 {name=l63 lab=ib_qenh}
C {lab_pin.sym} 2820 300 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP6 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=x6}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MP6C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l69 lab=x6}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=pcas}
C {lab_pin.sym} 420 630 0 1 {name=l71 lab=ib_dac}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MP7 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=x7}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MP7C W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l77 lab=x7}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=pcas}
C {lab_pin.sym} 1220 630 0 1 {name=l79 lab=ib_sum}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RT W=0.35 L=269 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1600 630 0 1 {name=l82 lab=vcm}
C {lab_pin.sym} 1580 600 0 0 {name=l83 lab=vss}
T {vcm divider, 270 kohm each} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RB W=0.35 L=269 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 1 {name=l84 lab=vcm}
C {lab_pin.sym} 2000 630 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l87 lab=vcm}
C {lab_pin.sym} 2400 630 0 1 {name=l88 lab=vdd}
T {vcm decoupling to each rail} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l89 lab=vcm}
C {lab_pin.sym} 2800 630 0 1 {name=l90 lab=vss}
C {capa.sym} 0 900 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 1 {name=l91 lab=pbias}
C {lab_pin.sym} 0 930 0 1 {name=l92 lab=vdd}
T {wire load estimate} 40 940 0 0 0.2 0.2 {}
C {capa.sym} 400 900 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 870 0 1 {name=l93 lab=pcas}
C {lab_pin.sym} 400 930 0 1 {name=l94 lab=vdd}
T {wire load estimate} 440 940 0 0 0.2 0.2 {}
C {capa.sym} 800 900 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 870 0 1 {name=l95 lab=iref}
C {lab_pin.sym} 800 930 0 1 {name=l96 lab=vss}
T {wire load estimate} 840 940 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib_gmin}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_gf}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_gr}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_cmfb}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_qenh}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_dac}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib_sum}
C {opin.sym} -400 320 0 0 {name=p9 lab=vcm}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
