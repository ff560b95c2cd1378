v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 80 0 0 0.2 0.2 {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=inp dir=in pinnumber=1}
L 7 -120 -50 -100 -50 {}
T {inp} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inn dir=in pinnumber=2}
L 7 -120 -30 -100 -30 {}
T {inn} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vcm dir=in pinnumber=3}
L 7 -120 -10 -100 -10 {}
T {vcm} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vpb dir=out pinnumber=4}
L 7 120 -50 100 -50 {}
T {vpb} 95 -56 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=ibias dir=in pinnumber=5}
L 7 -120 10 -100 10 {}
T {ibias} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vdd dir=inout pinnumber=6}
L 7 -120 30 -100 30 {}
T {vdd} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vss dir=inout pinnumber=7}
L 7 -120 50 -100 50 {}
T {vss} -95 44 0 0 0.2 0.2 {}
