v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=tune0}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=tune1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=tune2}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=tune3}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=tune4}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=tune5}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=tune6}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=tune7}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0P model=cap_mim_m3_1 W=2.06 L=2.06 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=d0p}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=outp}
T {9 fF unit, 5 ps RC} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MS0P W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l3 sig_type=std_logic lab=d0p}
C {lab_pin.sym} 280 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C0N model=cap_mim_m3_1 W=2.06 L=2.06 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=d0n}
C {lab_pin.sym} 520 30 0 1 {name=l8 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MS0N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=d0n}
C {lab_pin.sym} 800 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l11 sig_type=std_logic lab=tune0}
C {lab_pin.sym} 800 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C1P model=cap_mim_m3_1 W=2.06 L=2.06 MF=2 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1040 30 0 1 {name=l14 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MS1P W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l15 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1320 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l17 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 1320 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C1N model=cap_mim_m3_1 W=2.06 L=2.06 MF=2 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l19 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1560 30 0 1 {name=l20 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MS1N W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l21 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1840 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 0 0 0 {name=l23 sig_type=std_logic lab=tune1}
C {lab_pin.sym} 1840 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C2P model=cap_mim_m3_1 W=2.06 L=2.06 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l25 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 0 290 0 1 {name=l26 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MS2P W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l27 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 280 290 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 260 0 0 {name=l29 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 280 260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 260 0 0 {name=C2N model=cap_mim_m3_1 W=2.06 L=2.06 MF=4 spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l31 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 520 290 0 1 {name=l32 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=MS2N W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l33 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 800 290 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 260 0 0 {name=l35 sig_type=std_logic lab=tune2}
C {lab_pin.sym} 800 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 260 0 0 {name=C3P model=cap_mim_m3_1 W=2.06 L=2.06 MF=8 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l37 sig_type=std_logic lab=d3p}
C {lab_pin.sym} 1040 290 0 1 {name=l38 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MS3P W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l39 sig_type=std_logic lab=d3p}
C {lab_pin.sym} 1320 290 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l41 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 1320 260 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 260 0 0 {name=C3N model=cap_mim_m3_1 W=2.06 L=2.06 MF=8 spiceprefix=X}
C {lab_pin.sym} 1560 230 0 1 {name=l43 sig_type=std_logic lab=d3n}
C {lab_pin.sym} 1560 290 0 1 {name=l44 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1820 260 0 0 {name=MS3N W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 230 0 1 {name=l45 sig_type=std_logic lab=d3n}
C {lab_pin.sym} 1840 290 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 260 0 0 {name=l47 sig_type=std_logic lab=tune3}
C {lab_pin.sym} 1840 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C4P model=cap_mim_m3_1 W=2.06 L=2.06 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l49 sig_type=std_logic lab=d4p}
C {lab_pin.sym} 0 550 0 1 {name=l50 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MS4P W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l51 sig_type=std_logic lab=d4p}
C {lab_pin.sym} 280 550 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 520 0 0 {name=l53 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 280 520 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 520 0 0 {name=C4N model=cap_mim_m3_1 W=2.06 L=2.06 MF=16 spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l55 sig_type=std_logic lab=d4n}
C {lab_pin.sym} 520 550 0 1 {name=l56 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MS4N W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l57 sig_type=std_logic lab=d4n}
C {lab_pin.sym} 800 550 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 520 0 0 {name=l59 sig_type=std_logic lab=tune4}
C {lab_pin.sym} 800 520 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 520 0 0 {name=C5P model=cap_mim_m3_1 W=2.06 L=2.06 MF=32 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 1 {name=l61 sig_type=std_logic lab=d5p}
C {lab_pin.sym} 1040 550 0 1 {name=l62 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MS5P W=48 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=l63 sig_type=std_logic lab=d5p}
C {lab_pin.sym} 1320 550 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l65 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 1320 520 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 520 0 0 {name=C5N model=cap_mim_m3_1 W=2.06 L=2.06 MF=32 spiceprefix=X}
C {lab_pin.sym} 1560 490 0 1 {name=l67 sig_type=std_logic lab=d5n}
C {lab_pin.sym} 1560 550 0 1 {name=l68 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1820 520 0 0 {name=MS5N W=48 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 490 0 1 {name=l69 sig_type=std_logic lab=d5n}
C {lab_pin.sym} 1840 550 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 520 0 0 {name=l71 sig_type=std_logic lab=tune5}
C {lab_pin.sym} 1840 520 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=C6P model=cap_mim_m3_1 W=2.06 L=2.06 MF=64 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l73 sig_type=std_logic lab=d6p}
C {lab_pin.sym} 0 810 0 1 {name=l74 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 260 780 0 0 {name=MS6P W=96 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l75 sig_type=std_logic lab=d6p}
C {lab_pin.sym} 280 810 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 780 0 0 {name=l77 sig_type=std_logic lab=tune6}
C {lab_pin.sym} 280 780 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 780 0 0 {name=C6N model=cap_mim_m3_1 W=2.06 L=2.06 MF=64 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l79 sig_type=std_logic lab=d6n}
C {lab_pin.sym} 520 810 0 1 {name=l80 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=MS6N W=96 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 750 0 1 {name=l81 sig_type=std_logic lab=d6n}
C {lab_pin.sym} 800 810 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 780 0 0 {name=l83 sig_type=std_logic lab=tune6}
C {lab_pin.sym} 800 780 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 780 0 0 {name=C7P model=cap_mim_m3_1 W=2.06 L=2.06 MF=128 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l85 sig_type=std_logic lab=d7p}
C {lab_pin.sym} 1040 810 0 1 {name=l86 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=MS7P W=192 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 750 0 1 {name=l87 sig_type=std_logic lab=d7p}
C {lab_pin.sym} 1320 810 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 780 0 0 {name=l89 sig_type=std_logic lab=tune7}
C {lab_pin.sym} 1320 780 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 780 0 0 {name=C7N model=cap_mim_m3_1 W=2.06 L=2.06 MF=128 spiceprefix=X}
C {lab_pin.sym} 1560 750 0 1 {name=l91 sig_type=std_logic lab=d7n}
C {lab_pin.sym} 1560 810 0 1 {name=l92 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1820 780 0 0 {name=MS7N W=192 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 750 0 1 {name=l93 sig_type=std_logic lab=d7n}
C {lab_pin.sym} 1840 810 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 780 0 0 {name=l95 sig_type=std_logic lab=tune7}
C {lab_pin.sym} 1840 780 0 1 {name=l96 sig_type=std_logic lab=vss}
