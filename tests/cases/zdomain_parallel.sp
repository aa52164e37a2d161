* Parallel switched-capacitor integrator, the filter reference text, Fig. 8.5-10a
V1 in 0 input=1
X1 0 ink out ota_se
C1 x 0 1p
C2 ink out 10p
S1 x in phase=phi1
S2 x ink phase=phi2
.output out phase=phi1
.end
