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
L 4 -100 220 100 220 {}
L 4 -100 -10 -100 220 {}
L 4 100 -10 100 220 {}
B 5 -122.5 7.5 -117.5 12.5 {name=iref dir=in pinnumber=1}
L 7 -120 10 -100 10 {}
T {iref} -95 4 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=ib_gmin dir=out pinnumber=2}
L 7 120 10 100 10 {}
T {ib_gmin} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=ib_gf dir=out pinnumber=3}
L 7 120 30 100 30 {}
T {ib_gf} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=ib_gr dir=out pinnumber=4}
L 7 120 50 100 50 {}
T {ib_gr} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=ib_cmfb dir=out pinnumber=5}
L 7 120 70 100 70 {}
T {ib_cmfb} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=ib_qenh dir=out pinnumber=6}
L 7 120 90 100 90 {}
T {ib_qenh} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=ib_dac dir=out pinnumber=7}
L 7 120 110 100 110 {}
T {ib_dac} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=ib_sum dir=out pinnumber=8}
L 7 120 130 100 130 {}
T {ib_sum} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=vcm dir=out pinnumber=9}
L 7 120 150 100 150 {}
T {vcm} 95 144 0 1 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=vdd dir=inout pinnumber=10}
L 7 120 170 100 170 {}
T {vdd} 95 164 0 1 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=vss dir=inout pinnumber=11}
L 7 120 190 100 190 {}
T {vss} 95 184 0 1 0.2 0.2 {}
T {@symname} 0 225 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
