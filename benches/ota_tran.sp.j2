* OTA with the switched-capacitor common-mode loop running
.include {{ header }}
.include {{ netlist }}

Xdut vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b ota

* supplies and bias
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
{% include "ota_bias.j2" %}
Vcm vcm 0 {{ vcm_cell }}

* non-overlapping clocks and their complements, phi1 closed at t = 0
Vphi1 phi1 0 pulse({{ vdd }} 0 {{ phi1_fall }} {{ edge }} {{ edge }} {{ phi1_low }} {{ period }})
Vphi2 phi2 0 pulse(0 {{ vdd }} {{ phi2_rise }} {{ edge }} {{ edge }} {{ phi2_high }} {{ period }})
Vphi1b phi1b 0 pulse(0 {{ vdd }} {{ phi1_fall }} {{ edge }} {{ edge }} {{ phi1_low }} {{ period }})
Vphi2b phi2b 0 pulse({{ vdd }} 0 {{ phi2_rise }} {{ edge }} {{ edge }} {{ phi2_high }} {{ period }})

* load
Cloadp outp 0 {{ cload }}
Cloadn outn 0 {{ cload }}

{% if levels %}
* The differential output walks a staircase: the loop sets the input so that outp - outn
* follows target, and node ind holds the differential input in microvolts.
Vtarget target 0 pwl(
{% for time, level in levels %}
+ {{ time }} {{ level }}
{% endfor %}
+ )
Bloop ind 0 v = {{ loop_gain }}*(v(target) - v(outp) + v(outn))
Einp inp vcm ind 0 {{ 0.5e-6 }}
Einn inn vcm 0 ind {{ 0.5e-6 }}
{% else %}
* differential input around vcm, DC servo as in the AC bench
{% if tone_amplitude %}
Vin ind 0 dc 0 sin(0 {{ tone_amplitude }} {{ tone_frequency }})
{% else %}
Vin ind 0 dc 0
{% endif %}
Einp inp vcm ind srv 0.5
Einn inn vcm srv ind 0.5
Esense sense 0 outp outn 1
Rservo sense srv 1e12
Cservo srv 0 1
{% endif %}

* cmfb floats at DC, so the operating point starts it at a given value; it is released at t = 0
.ic v(xdut.cmfb)={{ cmfb_start }}
.nodeset v(outp)={{ vcm }} v(outn)={{ vcm }}

.control
tran {{ step }} {{ stop }}
set wr_singlescale
set wr_vecnames
* times to 13 digits, so that steps near a breakpoint stay apart in the file
set numdgt=12
rusage trantime tranpoints
wrdata {{ data }} v(outp) v(outn) v(xdut.cmfb) i(vdd) v(ind)
.endc
.end
