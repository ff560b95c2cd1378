v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} -60 110 0 0 0.2 0.2 {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=outp dir=inout pinnumber=1}
L 7 -120 -80 -100 -80 {}
T {outp} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=outn dir=inout pinnumber=2}
L 7 -120 -60 -100 -60 {}
T {outn} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=qen0 dir=in pinnumber=3}
L 7 -120 -40 -100 -40 {}
T {qen0} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=qen1 dir=in pinnumber=4}
L 7 -120 -20 -100 -20 {}
T {qen1} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=qen2 dir=in pinnumber=5}
L 7 -120 0 -100 0 {}
T {qen2} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=qen3 dir=in pinnumber=6}
L 7 -120 20 -100 20 {}
T {qen3} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ibias dir=in pinnumber=7}
L 7 -120 40 -100 40 {}
T {ibias} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vdd dir=inout pinnumber=8}
L 7 -120 60 -100 60 {}
T {vdd} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vss dir=inout pinnumber=9}
L 7 -120 80 -100 80 {}
T {vss} -95 74 0 0 0.2 0.2 {}
