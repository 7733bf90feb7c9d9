v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} 90 -50 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
L 7 -100 0 -80 0 {}
T {up} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=upb dir=in}
L 7 -100 20 -80 20 {}
T {upb} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dn dir=in}
L 7 -100 40 -80 40 {}
T {dn} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dnb dir=in}
L 7 -100 60 -80 60 {}
T {dnb} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=icp[4:0] dir=in}
L 7 -100 80 -80 80 {}
T {icp[4:0]} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=boost dir=in}
L 7 -100 100 -80 100 {}
T {boost} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ibias dir=in}
L 7 -100 120 -80 120 {}
T {ibias} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=en dir=in}
L 7 -100 140 -80 140 {}
T {en} -75 134 0 0 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=out dir=out}
L 7 80 160 100 160 {}
T {out} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=vdd dir=inout}
L 7 80 180 100 180 {}
T {vdd} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=vss dir=inout}
L 7 80 200 100 200 {}
T {vss} 75 194 0 1 0.2 0.2 {}
