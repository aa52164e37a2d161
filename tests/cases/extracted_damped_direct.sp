* damped_caps1 of extracted_damped_caps1.spice with its switches and amplifier, written out directly
* cap_cmim at typ: a 15 x 15 um unit is 339.9 fF and a 15 x 7.955 um cell 180.8239 fF
* each branch keeps its own virtual-ground-side plate and switches here; the array shares them
vinp vinp 0 input=0.5
vinn vinn 0 input=-0.5
x1 i1p i1n o1p o1n ota_fd

* integrating capacitors, ten units
ci1p i1n o1p 3399f
ci1n i1p o1n 3399f

* input branch from vin, delayed: samples in phi1, transfers in phi2
c1p a1p b1p 520.7239f
c1n a1n b1n 520.7239f
s1p_a1 a1p vinp phase=phi1
s1p_a0 a1p 0 phase=phi2
s1p_b1 b1p i1n phase=phi2
s1p_b0 b1p 0 phase=phi1
s1n_a1 a1n vinn phase=phi1
s1n_a0 a1n 0 phase=phi2
s1n_b1 b1n i1p phase=phi2
s1n_b0 b1n 0 phase=phi1

* damping branch from the own output, delay-free: samples and transfers in phi2
c2p a2p b2p 339.9f
c2n a2n b2n 339.9f
s2p_a1 a2p o1p phase=phi2
s2p_a0 a2p 0 phase=phi1
s2p_b1 b2p i1n phase=phi2
s2p_b0 b2p 0 phase=phi1
s2n_a1 a2n o1n phase=phi2
s2n_a0 a2n 0 phase=phi1
s2n_b1 b2n i1p phase=phi2
s2n_b0 b2n 0 phase=phi1

* wiring: Cw0 to Cw7 of the array; Cw4 and Cw5 sit on the shared plate, here on the damping branch's
cw0 i1n 0 25f
cw1 i1n o1p 4f
cw2 o1p i1p 3f
cw3 a1p a1n 6f
cw4 b2p a2p 5f
cw5 b2n 0 32f
cw6 a2n 0 18f
cw7 o1n 0 41f

.output o1p o1n phase=phi1
.end
