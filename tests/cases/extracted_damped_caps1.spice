* damped_caps1: one fully differential damped integrator array in extracted form, for the tests of goplas.extracted_network
* ci 10 units, c1 (from vin) one unit and a 7.955 um cell, c2 (damping from int1) one unit, four dummies
.subckt damped_caps1 vgp vgn outp outn shp shn a1p a1n a2p a2n vss
X0 vgp outp cap_cmim l=15u w=15u
X1 vgp outp cap_cmim l=15u w=15u
X2 vgp outp cap_cmim l=15u w=15u
X3 vgp outp cap_cmim l=15u w=15u
X4 vgp outp cap_cmim l=15u w=15u
X5 vgp outp cap_cmim l=15u w=15u
X6 vgp outp cap_cmim l=15u w=15u
X7 vgp outp cap_cmim l=15u w=15u
X8 vgp outp cap_cmim l=15u w=15u
X9 vgp outp cap_cmim l=15u w=15u
X10 vgn outn cap_cmim l=15u w=15u
X11 vgn outn cap_cmim l=15u w=15u
X12 vgn outn cap_cmim l=15u w=15u
X13 vgn outn cap_cmim l=15u w=15u
X14 vgn outn cap_cmim l=15u w=15u
X15 vgn outn cap_cmim l=15u w=15u
X16 vgn outn cap_cmim l=15u w=15u
X17 vgn outn cap_cmim l=15u w=15u
X18 vgn outn cap_cmim l=15u w=15u
X19 vgn outn cap_cmim l=15u w=15u
X20 shp a1p cap_cmim l=15u w=15u
X21 shp a1p cap_cmim l=7.955u w=15u
X22 shn a1n cap_cmim l=15u w=15u
X23 shn a1n cap_cmim l=7.955u w=15u
X24 shp a2p cap_cmim l=15u w=15u
X25 shn a2n cap_cmim l=15u w=15u
X26 vss vss cap_cmim l=15u w=15u
X27 vss vss cap_cmim l=15u w=15u
X28 vss vss cap_cmim l=15u w=15u
X29 vss vss cap_cmim l=15u w=15u
Cw0 vgp vss 2.5e-14
Cw1 vgp outp 4e-15
Cw2 outp vgn 3e-15
Cw3 a1p a1n 6e-15
Cw4 shp a2p 5e-15
Cw5 shn untied_substrate 3.2e-14
Cw6 a2n untied_substrate 1.8e-14
Cw7 outn vss 4.1e-14
Cw8 untied_substrate vss 1.5e-13
Rsubstrate untied_substrate 0 1m
.ends damped_caps1
