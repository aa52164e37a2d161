* Stray-insensitive non-inverting integrator, the filter reference text, Fig. 8.5-11
* C1 samples V1 in phi1 and gives its charge to C2 in phi2; CA and CB are the plate strays
V1 in 0 input=1
X1 0 ink out ota_se
C1 a b 1p
C2 ink out 10p
CA a 0 0.5p
CB b 0 0.5p
S1 a in phase=phi1
S2 a 0 phase=phi2
S3 b 0 phase=phi1
S4 b ink phase=phi2
.output out phase=phi1
.end
