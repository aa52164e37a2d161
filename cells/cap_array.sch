v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A: branch capacitor of integrator 3, 4 units} -180 -210 0 0 0.25 0.25 {}
T {B: integrating capacitor of integrator 3, 32 units} 20 -210 0 0 0.25 0.25 {}
T {Dummy ring, both plates on vss} 260 -210 0 0 0.25 0.25 {}
T {Top plate (first terminal) up, bottom plate down} -180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -80 0 0 {name=CA[1:4] model=cap_cmim w=15.0e-6 l=15.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -80 0 0 {name=CB[1:32] model=cap_cmim w=15.0e-6 l=15.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -80 0 0 {name=CD[1:28] model=cap_cmim w=15.0e-6 l=15.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -110 0 0 {name=p1 sig_type=std_logic lab=ca_top}
C {devices/lab_pin.sym} -100 -50 0 0 {name=p2 sig_type=std_logic lab=ca_bot}
C {devices/lab_pin.sym} 100 -110 0 0 {name=p3 sig_type=std_logic lab=cb_top}
C {devices/lab_pin.sym} 100 -50 0 0 {name=p4 sig_type=std_logic lab=cb_bot}
C {devices/lab_pin.sym} 300 -110 0 0 {name=p5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -50 0 0 {name=p6 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -300 -130 0 1 {name=p7 lab=ca_top}
C {devices/iopin.sym} -300 -110 0 1 {name=p8 lab=ca_bot}
C {devices/iopin.sym} -300 -90 0 1 {name=p9 lab=cb_top}
C {devices/iopin.sym} -300 -70 0 1 {name=p10 lab=cb_bot}
C {devices/iopin.sym} -300 -50 0 1 {name=p11 lab=vss}
