v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -140 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=12 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M1_1 lab=dn}
C {lab_pin.sym} -20 200 0 0 {name=l_M1_2 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l_M1_3 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l_M1_4 lab=vss}
T {input pair, 2.2 mV sigma} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 W=12 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l_M2_1 lab=dp}
C {lab_pin.sym} 380 200 0 0 {name=l_M2_2 lab=inn}
C {lab_pin.sym} 420 230 0 1 {name=l_M2_3 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l_M2_4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M0 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l_M0_1 lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l_M0_2 lab=clk}
C {lab_pin.sym} 220 430 0 1 {name=l_M0_3 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l_M0_4 lab=vss}
T {tail switch} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=3 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M3_1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l_M3_2 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l_M3_3 lab=dn}
C {lab_pin.sym} 20 0 0 1 {name=l_M3_4 lab=vss}
T {latch pair, 1.2 mV sigma} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 W=3 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_M4_1 lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l_M4_2 lab=outn}
C {lab_pin.sym} 420 30 0 1 {name=l_M4_3 lab=dp}
C {lab_pin.sym} 420 0 0 1 {name=l_M4_4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M5 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l_M5_1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l_M5_2 lab=outp}
C {lab_pin.sym} 20 -170 0 1 {name=l_M5_3 lab=outn}
C {lab_pin.sym} 20 -200 0 1 {name=l_M5_4 lab=vdd}
T {pmos pair, 0.5% input-referred} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M6 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l_M6_1 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l_M6_2 lab=outn}
C {lab_pin.sym} 420 -170 0 1 {name=l_M6_3 lab=outp}
C {lab_pin.sym} 420 -200 0 1 {name=l_M6_4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l_M7_1 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l_M7_2 lab=clk}
C {lab_pin.sym} 820 -170 0 1 {name=l_M7_3 lab=outn}
C {lab_pin.sym} 820 -200 0 1 {name=l_M7_4 lab=vdd}
T {output reset, clk low} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l_M8_1 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l_M8_2 lab=clk}
C {lab_pin.sym} 1020 -170 0 1 {name=l_M8_3 lab=outp}
C {lab_pin.sym} 1020 -200 0 1 {name=l_M8_4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l_M9_1 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l_M9_2 lab=clk}
C {lab_pin.sym} 820 230 0 1 {name=l_M9_3 lab=dn}
C {lab_pin.sym} 820 200 0 1 {name=l_M9_4 lab=vdd}
T {drain reset} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l_M10_1 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l_M10_2 lab=clk}
C {lab_pin.sym} 1020 230 0 1 {name=l_M10_3 lab=dp}
C {lab_pin.sym} 1020 200 0 1 {name=l_M10_4 lab=vdd}
C {capa.sym} 1400 -200 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -230 0 0 {name=l_C1_p lab=outp}
C {lab_pin.sym} 1400 -170 0 0 {name=l_C1_m lab=vss}
T {wire load estimate} 1420 -210 0 0 0.2 0.2 {}
C {capa.sym} 1600 -200 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -230 0 0 {name=l_C2_p lab=outn}
C {lab_pin.sym} 1600 -170 0 0 {name=l_C2_m lab=vss}
T {wire load estimate} 1620 -210 0 0 0.2 0.2 {}
C {capa.sym} 1400 200 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 170 0 0 {name=l_C3_p lab=dp}
C {lab_pin.sym} 1400 230 0 0 {name=l_C3_m lab=vss}
T {wire load estimate} 1420 190 0 0 0.2 0.2 {}
C {capa.sym} 1600 200 0 0 {name=C4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 170 0 0 {name=l_C4_p lab=dn}
C {lab_pin.sym} 1600 230 0 0 {name=l_C4_m lab=vss}
T {wire load estimate} 1620 190 0 0 0.2 0.2 {}
C {capa.sym} 1800 200 0 0 {name=C5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 170 0 0 {name=l_C5_p lab=clk}
C {lab_pin.sym} 1800 230 0 0 {name=l_C5_m lab=vss}
T {wire load estimate} 1820 190 0 0 0.2 0.2 {}
