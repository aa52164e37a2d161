* OTA DC transfer around the balance point, open loop
.include {{ header }}
.include {{ netlist }}

Xdut vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b ota

* supplies and bias
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
{% include "ota_bias.j2" %}
Vcm vcm 0 {{ vcm }}

{% include "ota_state.j2" %}

* differential input, no servo; each sweep starts at balance
Vin ind 0 dc 0
Einp inp vcm ind 0 0.5
Einn inn vcm 0 ind 0.5

* start the operating point at the balanced state
.nodeset v(outp)={{ vcm }} v(outn)={{ vcm }}

.control
set wr_singlescale
set wr_vecnames
dc Vin 0 {{ span }} {{ step }}
let d = v(outp) - v(outn)
wrdata {{ data_up }} d
dc Vin 0 {{ -span }} {{ -step }}
let d = v(outp) - v(outn)
wrdata {{ data_down }} d
.endc
.end
