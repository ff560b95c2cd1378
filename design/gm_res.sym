v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 90 0 0 0.2 0.2 {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in pinnumber=1}
L 7 -120 -60 -100 -60 {}
T {inp} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in pinnumber=2}
L 7 -120 -40 -100 -40 {}
T {inn} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=out pinnumber=3}
L 7 120 -60 100 -60 {}
T {outp} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outn dir=out pinnumber=4}
L 7 120 -40 100 -40 {}
T {outn} 95 -46 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vpb dir=in pinnumber=5}
L 7 -120 -20 -100 -20 {}
T {vpb} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=prep dir=out pinnumber=6}
L 7 120 -20 100 -20 {}
T {prep} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ibias dir=in pinnumber=7}
L 7 -120 20 -100 20 {}
T {ibias} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vdd dir=inout pinnumber=8}
L 7 -120 40 -100 40 {}
T {vdd} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout pinnumber=9}
L 7 -120 60 -100 60 {}
T {vss} -95 54 0 0 0.2 0.2 {}
