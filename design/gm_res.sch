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
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vpb}
C {opin.sym} -300 -300 0 0 {name=p6 lab=prep}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF W=1.75 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 10 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MT1 W=52.5 L=0.25 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {split tails, 30 to 1. Wide enough to stay out of triode at ss_cold under the 90 mV source swing, or the gm expands. No wider, as drain capacitance adds a lead that grows at ss_cold} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MT2 W=52.5 L=0.25 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M1 W=80 L=0.35 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=sp}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lvt pair, Vgs about 0.64 V. Short gate, as gate-source current into the sources is the main lag of the cell} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M2 W=80 L=0.35 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1060 30 0 1 {name=l18 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN1 W=16.8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 30 0 1 {name=l22 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum-length cascode, least lag} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MN2 W=16.8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 30 0 1 {name=l26 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 0 0 0 {name=RSA L=2.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l29 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1820 30 0 1 {name=l30 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {degeneration, no dc current} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 260 0 0 {name=RSB L=2.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 1 {name=l32 sig_type=std_logic lab=sm}
C {lab_pin.sym} 0 290 0 1 {name=l33 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MD W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l37 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 540 290 0 1 {name=l38 sig_type=std_logic lab=sm}
C {lab_pin.sym} 500 260 0 0 {name=l39 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 540 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {cascode gate one Vgs above the source midpoint. Long, so the pair keeps 0.13 V above saturation at ss_cold, as its phase moves near triode} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 260 0 0 {name=MPD W=1 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 290 0 1 {name=l42 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 760 260 0 0 {name=l43 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 800 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MNB W=1.75 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1320 290 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l49 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 260 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 260 0 0 {name=MPB W=1 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 290 0 1 {name=l52 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1540 260 0 0 {name=l53 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1580 260 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {cascode gate, 0.3 V below load drain} 1500 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 260 0 0 {name=MPFP W=160 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 230 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 290 0 1 {name=l56 sig_type=std_logic lab=ptp}
C {lab_pin.sym} 1800 260 0 0 {name=l57 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1840 260 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {fixed load share from replica} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPCP W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l60 sig_type=std_logic lab=ptp}
C {lab_pin.sym} -20 520 0 0 {name=l61 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 20 520 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {share set by vpb} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 520 0 0 {name=MCP W=150 L=1.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l63 sig_type=std_logic lab=ptp}
C {lab_pin.sym} 280 550 0 1 {name=l64 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 520 0 0 {name=l65 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 280 520 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 520 0 0 {name=MPFN W=160 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 550 0 1 {name=l68 sig_type=std_logic lab=ptn}
C {lab_pin.sym} 500 520 0 0 {name=l69 sig_type=std_logic lab=prep}
C {lab_pin.sym} 540 520 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 520 0 0 {name=MPCN W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 550 0 1 {name=l72 sig_type=std_logic lab=ptn}
C {lab_pin.sym} 760 520 0 0 {name=l73 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 800 520 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=MCN W=150 L=1.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l75 sig_type=std_logic lab=ptn}
C {lab_pin.sym} 1060 550 0 1 {name=l76 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 520 0 0 {name=l77 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1060 520 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 780 0 0 {name=MRT W=10.5 L=0.25 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l87 sig_type=std_logic lab=prs}
C {lab_pin.sym} 280 810 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 780 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 780 0 1 {name=l90 sig_type=std_logic lab=vss}
T {replica half at one fifth} 200 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 780 0 0 {name=MRIP W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l91 sig_type=std_logic lab=prd}
C {lab_pin.sym} 540 810 0 1 {name=l92 sig_type=std_logic lab=prs}
C {lab_pin.sym} 500 780 0 0 {name=l93 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 780 0 1 {name=l94 sig_type=std_logic lab=vss}
T {replica tail at tail drain} 460 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1040 0 0 {name=MRIN W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l200 sig_type=std_logic lab=prd}
C {lab_pin.sym} 540 1070 0 1 {name=l201 sig_type=std_logic lab=prs}
C {lab_pin.sym} 500 1040 0 0 {name=l202 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 1040 0 1 {name=l203 sig_type=std_logic lab=vss}
T {replica input split across inp and inn, so its tail follows the input common mode and the loads cancel the tails' common-mode current} 460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=MRN W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 750 0 1 {name=l95 sig_type=std_logic lab=prep}
C {lab_pin.sym} 800 810 0 1 {name=l96 sig_type=std_logic lab=prd}
C {lab_pin.sym} 760 780 0 0 {name=l97 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 800 780 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MRC W=30 L=1.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l99 sig_type=std_logic lab=prt}
C {lab_pin.sym} 1060 810 0 1 {name=l100 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1020 780 0 0 {name=l101 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1060 780 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 780 0 0 {name=MRP W=41 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 750 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 810 0 1 {name=l104 sig_type=std_logic lab=prt}
C {lab_pin.sym} 1280 780 0 0 {name=l105 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1320 780 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1040 0 0 {name=MCFP W=0.55 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l300 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 1070 0 1 {name=l301 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 1040 0 0 {name=l302 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1060 1040 0 1 {name=l303 sig_type=std_logic lab=sn}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1040 0 0 {name=MCFN W=0.55 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 1 {name=l304 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1320 1070 0 1 {name=l305 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1280 1040 0 0 {name=l306 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1320 1040 0 1 {name=l307 sig_type=std_logic lab=sp}
T {accumulation gate capacitors from each input to the opposite source, a lead against the pair's lag. Sized on the extracted layout, whose source wiring adds lead of its own} 980 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1040 0 0 {name=CC model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1010 0 1 {name=l310 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1560 1070 0 1 {name=l311 sig_type=std_logic lab=sn}
T {MIM lead across the sources, larger at ss_cold than the gate capacitors', to lift ss_cold damping to that of ff_hot. The kit's smallest MIM} 1500 1130 0 0 0.2 0.2 {}
T {replica load 2.5% over ratio. Its cascode has only 0.2 V across it, lifting the MRP drain above the loads', which at exact ratio costs V2 45 mV of common-mode error at ff_hot} 1240 880 0 0 0.2 0.2 {}
T {long cascodes, high-current ro} 200 570 0 0 0.2 0.2 {}
