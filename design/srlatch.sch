v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=s}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=r}
C {opin.sym} -400 -220 0 0 {name=p3 lab=q}
C {opin.sym} -400 -180 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=M9 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l_M9_1 lab=vdd}
C {lab_pin.sym} -220 400 0 0 {name=l_M9_2 lab=s}
C {lab_pin.sym} -180 430 0 1 {name=l_M9_3 lab=sbuf}
C {lab_pin.sym} -180 400 0 1 {name=l_M9_4 lab=vdd}
T {two inverters per input, so the StrongARM sees the same load for either stored bit} -140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 570 0 1 {name=l_M10_1 lab=sbuf}
C {lab_pin.sym} -220 600 0 0 {name=l_M10_2 lab=s}
C {lab_pin.sym} -180 630 0 1 {name=l_M10_3 lab=vss}
C {lab_pin.sym} -180 600 0 1 {name=l_M10_4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M11 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_M11_1 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l_M11_2 lab=sbuf}
C {lab_pin.sym} 20 430 0 1 {name=l_M11_3 lab=sn}
C {lab_pin.sym} 20 400 0 1 {name=l_M11_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_M12_1 lab=sn}
C {lab_pin.sym} -20 600 0 0 {name=l_M12_2 lab=sbuf}
C {lab_pin.sym} 20 630 0 1 {name=l_M12_3 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l_M12_4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M13 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l_M13_1 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l_M13_2 lab=r}
C {lab_pin.sym} 420 430 0 1 {name=l_M13_3 lab=rbuf}
C {lab_pin.sym} 420 400 0 1 {name=l_M13_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l_M14_1 lab=rbuf}
C {lab_pin.sym} 380 600 0 0 {name=l_M14_2 lab=r}
C {lab_pin.sym} 420 630 0 1 {name=l_M14_3 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l_M14_4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M15 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l_M15_1 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l_M15_2 lab=rbuf}
C {lab_pin.sym} 620 430 0 1 {name=l_M15_3 lab=rn}
C {lab_pin.sym} 620 400 0 1 {name=l_M15_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l_M16_1 lab=rn}
C {lab_pin.sym} 580 600 0 0 {name=l_M16_2 lab=rbuf}
C {lab_pin.sym} 620 630 0 1 {name=l_M16_3 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l_M16_4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l_M1_1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l_M1_2 lab=sn}
C {lab_pin.sym} 20 -170 0 1 {name=l_M1_3 lab=q}
C {lab_pin.sym} 20 -200 0 1 {name=l_M1_4 lab=vdd}
T {set side nand, active-low set} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l_M2_1 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l_M2_2 lab=qb}
C {lab_pin.sym} 220 -170 0 1 {name=l_M2_3 lab=q}
C {lab_pin.sym} 220 -200 0 1 {name=l_M2_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M3_1 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l_M3_2 lab=qb}
C {lab_pin.sym} 20 30 0 1 {name=l_M3_3 lab=xs}
C {lab_pin.sym} 20 0 0 1 {name=l_M3_4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M4_1 lab=xs}
C {lab_pin.sym} -20 200 0 0 {name=l_M4_2 lab=sn}
C {lab_pin.sym} 20 230 0 1 {name=l_M4_3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l_M4_4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l_M5_1 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l_M5_2 lab=rn}
C {lab_pin.sym} 620 -170 0 1 {name=l_M5_3 lab=qb}
C {lab_pin.sym} 620 -200 0 1 {name=l_M5_4 lab=vdd}
T {reset side nand, active-low reset} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l_M6_1 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l_M6_2 lab=q}
C {lab_pin.sym} 820 -170 0 1 {name=l_M6_3 lab=qb}
C {lab_pin.sym} 820 -200 0 1 {name=l_M6_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l_M7_1 lab=qb}
C {lab_pin.sym} 580 0 0 0 {name=l_M7_2 lab=q}
C {lab_pin.sym} 620 30 0 1 {name=l_M7_3 lab=xr}
C {lab_pin.sym} 620 0 0 1 {name=l_M7_4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l_M8_1 lab=xr}
C {lab_pin.sym} 580 200 0 0 {name=l_M8_2 lab=rn}
C {lab_pin.sym} 620 230 0 1 {name=l_M8_3 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l_M8_4 lab=vss}
C {capa.sym} 1200 -200 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -230 0 0 {name=l_C1_p lab=q}
C {lab_pin.sym} 1200 -170 0 0 {name=l_C1_m lab=vss}
T {wire load estimate} 1220 -210 0 0 0.2 0.2 {}
C {capa.sym} 1400 -200 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -230 0 0 {name=l_C2_p lab=qb}
C {lab_pin.sym} 1400 -170 0 0 {name=l_C2_m lab=vss}
T {wire load estimate} 1420 -210 0 0 0.2 0.2 {}
