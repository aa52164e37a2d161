v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -240 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -200 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 -160 0 0 {name=p_vcm lab=vcm}
C {iopin.sym} -400 -120 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -400 -80 0 0 {name=p_phi1 lab=phi1}
C {ipin.sym} -400 -40 0 0 {name=p_phi1b lab=phi1b}
C {ipin.sym} -400 0 0 0 {name=p_phi2 lab=phi2}
C {ipin.sym} -400 40 0 0 {name=p_phi2b lab=phi2b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -30 20 -60 {}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=vdd}
N 20 30 20 60 {}
C {lab_pin.sym} 20 60 0 1 {name=l14 lab=ibias}
N -20 0 -60 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l16 lab=ibias}
N 20 0 60 0 {}
C {lab_pin.sym} 60 0 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPBN
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 -30 220 -60 {}
C {lab_pin.sym} 220 -60 0 1 {name=l21 lab=vdd}
N 220 30 220 60 {}
C {lab_pin.sym} 220 60 0 1 {name=l23 lab=vbn}
N 180 0 140 0 {}
C {lab_pin.sym} 140 0 0 0 {name=l25 lab=ibias}
N 220 0 260 0 {}
C {lab_pin.sym} 260 0 0 1 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNBN
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 170 220 140 {}
C {lab_pin.sym} 220 140 0 1 {name=l30 lab=vbn}
N 220 230 220 260 {}
C {lab_pin.sym} 220 260 0 1 {name=l32 lab=vss}
N 180 200 140 200 {}
C {lab_pin.sym} 140 200 0 0 {name=l34 lab=vbn}
N 220 200 260 200 {}
C {lab_pin.sym} 260 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPBN2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 -30 420 -60 {}
C {lab_pin.sym} 420 -60 0 1 {name=l39 lab=vdd}
N 420 30 420 60 {}
C {lab_pin.sym} 420 60 0 1 {name=l41 lab=vbn2}
N 380 0 340 0 {}
C {lab_pin.sym} 340 0 0 0 {name=l43 lab=ibias}
N 420 0 460 0 {}
C {lab_pin.sym} 460 0 0 1 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNBN2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 170 420 140 {}
C {lab_pin.sym} 420 140 0 1 {name=l48 lab=vbn2}
N 420 230 420 260 {}
C {lab_pin.sym} 420 260 0 1 {name=l50 lab=vss}
N 380 200 340 200 {}
C {lab_pin.sym} 340 200 0 0 {name=l52 lab=vbn2}
N 420 200 460 200 {}
C {lab_pin.sym} 460 200 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPBP2
l=4u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 -30 620 -60 {}
C {lab_pin.sym} 620 -60 0 1 {name=l57 lab=vdd}
N 620 30 620 60 {}
C {lab_pin.sym} 620 60 0 1 {name=l59 lab=vbp2}
N 580 0 540 0 {}
C {lab_pin.sym} 540 0 0 0 {name=l61 lab=vbp2}
N 620 0 660 0 {}
C {lab_pin.sym} 660 0 0 1 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNBP2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 170 620 140 {}
C {lab_pin.sym} 620 140 0 1 {name=l66 lab=vbp2}
N 620 230 620 260 {}
C {lab_pin.sym} 620 260 0 1 {name=l68 lab=vss}
N 580 200 540 200 {}
C {lab_pin.sym} 540 200 0 0 {name=l70 lab=vbn}
N 620 200 660 200 {}
C {lab_pin.sym} 660 200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MPT
l=2u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -230 1020 -260 {}
C {lab_pin.sym} 1020 -260 0 1 {name=l75 lab=vdd}
N 1020 -170 1020 -140 {}
C {lab_pin.sym} 1020 -140 0 1 {name=l77 lab=tail}
N 980 -200 940 -200 {}
C {lab_pin.sym} 940 -200 0 0 {name=l79 lab=ibias}
N 1020 -200 1060 -200 {}
C {lab_pin.sym} 1060 -200 0 1 {name=l81 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP1
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 820 -30 820 -60 {}
C {lab_pin.sym} 820 -60 0 1 {name=l84 lab=tail}
N 820 30 820 60 {}
C {lab_pin.sym} 820 60 0 1 {name=l86 lab=x1}
N 780 0 740 0 {}
C {lab_pin.sym} 740 0 0 0 {name=l88 lab=inp}
N 820 0 860 0 {}
C {lab_pin.sym} 860 0 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 -30 1220 -60 {}
C {lab_pin.sym} 1220 -60 0 1 {name=l93 lab=tail}
N 1220 30 1220 60 {}
C {lab_pin.sym} 1220 60 0 1 {name=l95 lab=x2}
N 1180 0 1140 0 {}
C {lab_pin.sym} 1140 0 0 0 {name=l97 lab=inn}
N 1220 0 1260 0 {}
C {lab_pin.sym} 1260 0 0 1 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MPL1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1620 -230 1620 -260 {}
C {lab_pin.sym} 1620 -260 0 1 {name=l102 lab=vdd}
N 1620 -170 1620 -140 {}
C {lab_pin.sym} 1620 -140 0 1 {name=l104 lab=y1}
N 1580 -200 1540 -200 {}
C {lab_pin.sym} 1540 -200 0 0 {name=l106 lab=ibias}
N 1620 -200 1660 -200 {}
C {lab_pin.sym} 1660 -200 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPC1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1620 -30 1620 -60 {}
C {lab_pin.sym} 1620 -60 0 1 {name=l111 lab=y1}
N 1620 30 1620 60 {}
C {lab_pin.sym} 1620 60 0 1 {name=l113 lab=outn}
N 1580 0 1540 0 {}
C {lab_pin.sym} 1540 0 0 0 {name=l115 lab=vbp2}
N 1620 0 1660 0 {}
C {lab_pin.sym} 1660 0 0 1 {name=l117 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MNC1
l=4u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1620 170 1620 140 {}
C {lab_pin.sym} 1620 140 0 1 {name=l120 lab=outn}
N 1620 230 1620 260 {}
C {lab_pin.sym} 1620 260 0 1 {name=l122 lab=x1}
N 1580 200 1540 200 {}
C {lab_pin.sym} 1540 200 0 0 {name=l124 lab=vbn2}
N 1620 200 1660 200 {}
C {lab_pin.sym} 1660 200 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MNS1
l=4u
w=6u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1620 370 1620 340 {}
C {lab_pin.sym} 1620 340 0 1 {name=l129 lab=x1}
N 1620 430 1620 460 {}
C {lab_pin.sym} 1620 460 0 1 {name=l131 lab=vss}
N 1580 400 1540 400 {}
C {lab_pin.sym} 1540 400 0 0 {name=l133 lab=cmfb}
N 1620 400 1660 400 {}
C {lab_pin.sym} 1660 400 0 1 {name=l135 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MPL2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2020 -230 2020 -260 {}
C {lab_pin.sym} 2020 -260 0 1 {name=l138 lab=vdd}
N 2020 -170 2020 -140 {}
C {lab_pin.sym} 2020 -140 0 1 {name=l140 lab=y2}
N 1980 -200 1940 -200 {}
C {lab_pin.sym} 1940 -200 0 0 {name=l142 lab=ibias}
N 2020 -200 2060 -200 {}
C {lab_pin.sym} 2060 -200 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPC2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2020 -30 2020 -60 {}
C {lab_pin.sym} 2020 -60 0 1 {name=l147 lab=y2}
N 2020 30 2020 60 {}
C {lab_pin.sym} 2020 60 0 1 {name=l149 lab=outp}
N 1980 0 1940 0 {}
C {lab_pin.sym} 1940 0 0 0 {name=l151 lab=vbp2}
N 2020 0 2060 0 {}
C {lab_pin.sym} 2060 0 0 1 {name=l153 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MNC2
l=4u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2020 170 2020 140 {}
C {lab_pin.sym} 2020 140 0 1 {name=l156 lab=outp}
N 2020 230 2020 260 {}
C {lab_pin.sym} 2020 260 0 1 {name=l158 lab=x2}
N 1980 200 1940 200 {}
C {lab_pin.sym} 1940 200 0 0 {name=l160 lab=vbn2}
N 2020 200 2060 200 {}
C {lab_pin.sym} 2060 200 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MNS2
l=4u
w=6u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2020 370 2020 340 {}
C {lab_pin.sym} 2020 340 0 1 {name=l165 lab=x2}
N 2020 430 2020 460 {}
C {lab_pin.sym} 2020 460 0 1 {name=l167 lab=vss}
N 1980 400 1940 400 {}
C {lab_pin.sym} 1940 400 0 0 {name=l169 lab=cmfb}
N 2020 400 2060 400 {}
C {lab_pin.sym} 2060 400 0 1 {name=l171 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CS1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
N 2400 -30 2400 -60 {}
C {lab_pin.sym} 2400 -60 0 1 {name=l174 lab=outp}
N 2400 30 2400 60 {}
C {lab_pin.sym} 2400 60 0 1 {name=l176 lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CS2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
N 2600 -30 2600 -60 {}
C {lab_pin.sym} 2600 -60 0 1 {name=l179 lab=outn}
N 2600 30 2600 60 {}
C {lab_pin.sym} 2600 60 0 1 {name=l181 lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CR1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
N 2800 -30 2800 -60 {}
C {lab_pin.sym} 2800 -60 0 1 {name=l184 lab=cr_tp}
N 2800 30 2800 60 {}
C {lab_pin.sym} 2800 60 0 1 {name=l186 lab=cr_bp}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=CR2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
N 3000 -30 3000 -60 {}
C {lab_pin.sym} 3000 -60 0 1 {name=l189 lab=cr_tn}
N 3000 30 3000 60 {}
C {lab_pin.sym} 3000 60 0 1 {name=l191 lab=cr_bn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MS1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 270 2420 240 {}
C {lab_pin.sym} 2420 240 0 1 {name=l194 lab=cr_tp}
N 2420 330 2420 360 {}
C {lab_pin.sym} 2420 360 0 1 {name=l196 lab=vcm}
N 2380 300 2340 300 {}
C {lab_pin.sym} 2340 300 0 0 {name=l198 lab=phi1}
N 2420 300 2460 300 {}
C {lab_pin.sym} 2460 300 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 300 0 0 {name=MS2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2620 270 2620 240 {}
C {lab_pin.sym} 2620 240 0 1 {name=l203 lab=cr_bp}
N 2620 330 2620 360 {}
C {lab_pin.sym} 2620 360 0 1 {name=l205 lab=vbn}
N 2580 300 2540 300 {}
C {lab_pin.sym} 2540 300 0 0 {name=l207 lab=phi1}
N 2620 300 2660 300 {}
C {lab_pin.sym} 2660 300 0 1 {name=l209 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 300 0 0 {name=MS3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2820 270 2820 240 {}
C {lab_pin.sym} 2820 240 0 1 {name=l212 lab=cr_tp}
N 2820 330 2820 360 {}
C {lab_pin.sym} 2820 360 0 1 {name=l214 lab=outp}
N 2780 300 2740 300 {}
C {lab_pin.sym} 2740 300 0 0 {name=l216 lab=phi2}
N 2820 300 2860 300 {}
C {lab_pin.sym} 2860 300 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=MS4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3020 270 3020 240 {}
C {lab_pin.sym} 3020 240 0 1 {name=l221 lab=cr_bp}
N 3020 330 3020 360 {}
C {lab_pin.sym} 3020 360 0 1 {name=l223 lab=cmfb}
N 2980 300 2940 300 {}
C {lab_pin.sym} 2940 300 0 0 {name=l225 lab=phi2}
N 3020 300 3060 300 {}
C {lab_pin.sym} 3060 300 0 1 {name=l227 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MS5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 470 2420 440 {}
C {lab_pin.sym} 2420 440 0 1 {name=l230 lab=cr_tn}
N 2420 530 2420 560 {}
C {lab_pin.sym} 2420 560 0 1 {name=l232 lab=vcm}
N 2380 500 2340 500 {}
C {lab_pin.sym} 2340 500 0 0 {name=l234 lab=phi1}
N 2420 500 2460 500 {}
C {lab_pin.sym} 2460 500 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 500 0 0 {name=MS6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2620 470 2620 440 {}
C {lab_pin.sym} 2620 440 0 1 {name=l239 lab=cr_bn}
N 2620 530 2620 560 {}
C {lab_pin.sym} 2620 560 0 1 {name=l241 lab=vbn}
N 2580 500 2540 500 {}
C {lab_pin.sym} 2540 500 0 0 {name=l243 lab=phi1}
N 2620 500 2660 500 {}
C {lab_pin.sym} 2660 500 0 1 {name=l245 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 500 0 0 {name=MS7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2820 470 2820 440 {}
C {lab_pin.sym} 2820 440 0 1 {name=l248 lab=cr_tn}
N 2820 530 2820 560 {}
C {lab_pin.sym} 2820 560 0 1 {name=l250 lab=outn}
N 2780 500 2740 500 {}
C {lab_pin.sym} 2740 500 0 0 {name=l252 lab=phi2}
N 2820 500 2860 500 {}
C {lab_pin.sym} 2860 500 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 500 0 0 {name=MS8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3020 470 3020 440 {}
C {lab_pin.sym} 3020 440 0 1 {name=l257 lab=cr_bn}
N 3020 530 3020 560 {}
C {lab_pin.sym} 3020 560 0 1 {name=l259 lab=cmfb}
N 2980 500 2940 500 {}
C {lab_pin.sym} 2940 500 0 0 {name=l261 lab=phi2}
N 3020 500 3060 500 {}
C {lab_pin.sym} 3060 500 0 1 {name=l263 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 300 0 0 {name=MPS3
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3220 270 3220 240 {}
C {lab_pin.sym} 3220 240 0 1 {name=l266 lab=outp}
N 3220 330 3220 360 {}
C {lab_pin.sym} 3220 360 0 1 {name=l268 lab=cr_tp}
N 3180 300 3140 300 {}
C {lab_pin.sym} 3140 300 0 0 {name=l270 lab=phi2b}
N 3220 300 3260 300 {}
C {lab_pin.sym} 3260 300 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 500 0 0 {name=MPS7
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3220 470 3220 440 {}
C {lab_pin.sym} 3220 440 0 1 {name=l274 lab=outn}
N 3220 530 3220 560 {}
C {lab_pin.sym} 3220 560 0 1 {name=l276 lab=cr_tn}
N 3180 500 3140 500 {}
C {lab_pin.sym} 3140 500 0 0 {name=l278 lab=phi2b}
N 3220 500 3260 500 {}
C {lab_pin.sym} 3260 500 0 1 {name=l280 lab=vdd}
