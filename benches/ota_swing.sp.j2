* OTA output swing with an ideal common-mode source on cmfb (comparison only): differential output forced along a sweep, input read back
.include {{ header }}
.include {{ netlist }}

Xdut vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b ota

* supplies and bias
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
{% include "ota_bias.j2" %}
Vcm vcm 0 {{ vcm }}

{% set ideal_loop = true %}
{% include "ota_state.j2" %}

* load
Cloadp outp 0 {{ cload }}
Cloadn outn 0 {{ cload }}

* Each sweep starts at balance and walks out towards a rail.
* The loop drives the input so that the differential output follows vtarget.
* Node err holds the differential input in microvolts, well above vntol.
Vtarget target 0 dc 0
Berr err 0 v = {{ loop_gain }}*(v(target) - v(outp) + v(outn))
Einp inp vcm err 0 {{ 0.5e-6 }}
Einn inn vcm 0 err {{ 0.5e-6 }}

* start the operating point at the balanced state
.nodeset v(outp)={{ vcm }} v(outn)={{ vcm }}

.control
set wr_singlescale
set wr_vecnames
dc Vtarget 0 {{ reach }} {{ step }}
wrdata {{ data_up }} v(outp) v(outn) v(err)
dc Vtarget 0 {{ -reach }} {{ -step }}
wrdata {{ data_down }} v(outp) v(outn) v(err)
.endc
.end
