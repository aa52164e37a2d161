* C2 has no value
V1 in 0 input=1
X1 0 ink out ota_se
C1 a b 1p
C2 ink out
S1 a in phase=phi2
S2 a 0 phase=phi1
S3 b ink phase=phi2
S4 b 0 phase=phi1
.output out phase=phi2
