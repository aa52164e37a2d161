v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -30 -80 -30 {}
L 7 -100 30 -80 30 {}
L 7 80 -30 100 -30 {}
L 7 80 30 100 30 {}
L 7 0 60 0 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ca_top dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=ca_bot dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=cb_top dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=cb_bot dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {ca_top} -75 -36 0 0 0.2 0.2 {}
T {ca_bot} -75 24 0 0 0.2 0.2 {}
T {cb_top} 75 -36 0 1 0.2 0.2 {}
T {cb_bot} 75 24 0 1 0.2 0.2 {}
T {vss} -10 40 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
T {A 4 units, B 32 units} -60 -55 0 0 0.15 0.15 {}
