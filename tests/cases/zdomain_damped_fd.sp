* Fully differential damped integrator with strays at every plate and amplifier node
* input branch 2 pF, delayed; damping branch 1 pF, delayed, with its inputs crossed
Vp inp 0 input=0.5
Vn inn 0 input=-0.5
X1 ip im op on ota_fd
Cip im op 10p
Cin ip on 10p

* input branch
C1p a1p b1p 2p
C1n a1n b1n 2p
S1pa a1p inp phase=phi1
S1pg a1p 0 phase=phi2
S1pb b1p im phase=phi2
S1ph b1p 0 phase=phi1
S1na a1n inn phase=phi1
S1ng a1n 0 phase=phi2
S1nb b1n ip phase=phi2
S1nh b1n 0 phase=phi1

* damping branch
C2p a2p b2p 1p
C2n a2n b2n 1p
S2pa a2p on phase=phi1
S2pg a2p 0 phase=phi2
S2pb b2p im phase=phi2
S2ph b2p 0 phase=phi1
S2na a2n op phase=phi1
S2ng a2n 0 phase=phi2
S2nb b2n ip phase=phi2
S2nh b2n 0 phase=phi1

* strays
CS1 a1p 0 0.5p
CS2 b1p 0 0.5p
CS3 a1n 0 0.5p
CS4 b1n 0 0.5p
CS5 a2p 0 0.5p
CS6 b2p 0 0.5p
CS7 a2n 0 0.5p
CS8 b2n 0 0.5p
CS9 ip 0 1p
CS10 im 0 1p
CS11 op 0 1p
CS12 on 0 1p
.output op on phase=phi2
.end
