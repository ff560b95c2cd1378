v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 140 100 140 {}
L 4 -100 -10 -100 140 {}
L 4 100 -10 100 140 {}
B 5 -122.5 7.5 -117.5 12.5 {name=b dir=in pinnumber=1}
L 7 -120 10 -100 10 {}
T {b} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=bb dir=in pinnumber=2}
L 7 -120 50 -100 50 {}
T {bb} -95 44 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=outp1 dir=out pinnumber=3}
L 7 120 10 100 10 {}
T {outp1} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=outn1 dir=out pinnumber=4}
L 7 120 30 100 30 {}
T {outn1} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=outp2 dir=out pinnumber=5}
L 7 120 50 100 50 {}
T {outp2} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=outn2 dir=out pinnumber=6}
L 7 120 70 100 70 {}
T {outn2} 95 64 0 1 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=ibias dir=in pinnumber=7}
L 7 -120 30 -100 30 {}
T {ibias} -95 24 0 0 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=vdd dir=inout pinnumber=8}
L 7 120 90 100 90 {}
T {vdd} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=vss dir=inout pinnumber=9}
L 7 120 110 100 110 {}
T {vss} 95 104 0 1 0.2 0.2 {}
T {@symname} 0 145 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
