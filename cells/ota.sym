v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 140 0 160 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=phi1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=phi1b dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=phi2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=phi2b dir=in}
T {@symname} -30 -90 0 0 0.3 0.3 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {inp} -75 -67 0 0 0.2 0.2 {}
T {inn} -75 -27 0 0 0.2 0.2 {}
T {outp} 75 -27 0 1 0.2 0.2 {}
T {outn} 75 13 0 1 0.2 0.2 {}
T {vcm} -75 13 0 0 0.2 0.2 {}
T {ibias} -75 33 0 0 0.2 0.2 {}
T {phi1} -75 53 0 0 0.2 0.2 {}
T {phi1b} -75 73 0 0 0.2 0.2 {}
T {phi2} -75 93 0 0 0.2 0.2 {}
T {phi2b} -75 113 0 0 0.2 0.2 {}
P 4 4 -20 -40 -20 40 30 0 -20 -40 {}
