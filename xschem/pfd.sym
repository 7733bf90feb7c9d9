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
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} 90 -50 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
L 7 -100 0 -80 0 {}
T {ref} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=fdiv dir=in}
L 7 -100 20 -80 20 {}
T {fdiv} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
L 7 -100 40 -80 40 {}
T {en} -75 34 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=up dir=out}
L 7 80 60 100 60 {}
T {up} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=upb dir=out}
L 7 80 80 100 80 {}
T {upb} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=dn dir=out}
L 7 80 100 100 100 {}
T {dn} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=dnb dir=out}
L 7 80 120 100 120 {}
T {dnb} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vdd dir=inout}
L 7 80 140 100 140 {}
T {vdd} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vss dir=inout}
L 7 80 160 100 160 {}
T {vss} 75 154 0 1 0.2 0.2 {}
