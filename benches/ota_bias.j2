* The filter's own bias generator feeds ibias from ib1. It has a supply source of its own, so that
* i(vdd) is the OTA's current alone, and its other outputs sink their current from that source.
.include {{ bias }}
Vddbias vddbias 0 {{ vdd }}
Xbias vddbias vss ibias vddbias vddbias vddbias vddbias lpf5_bias
