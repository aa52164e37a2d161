* OTA open loop: operating point, AC response and input-referred noise
.include {{ header }}
.include {{ netlist }}

Xdut vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b ota

* supplies and bias
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
{% include "ota_bias.j2" %}
Vcm vcm 0 {{ vcm }}

{% include "ota_state.j2" %}

* load
Cloadp outp 0 {{ cload }}
Cloadn outn 0 {{ cload }}

* differential input around vcm
* The servo closes the loop at DC only (time constant 1e12 s), so any offset
* is cancelled in the operating point and the AC sweep sees the open loop.
Vin ind 0 dc 0 ac 1
Einp inp vcm ind srv 0.5
Einn inn vcm srv ind 0.5
Esense sense 0 outp outn 1
Rservo sense srv 1e12 noisy=0
Cservo srv 0 1

* start the operating point at the balanced state
.nodeset v(outp)={{ vcm }} v(outn)={{ vcm }}

.control
op
print v(outp) v(outn) v(xdut.cmfb) v(xdut.vbn) i(vdd) v(srv)
{% if not ideal_loop %}
let servo = {{ cm_servo }}*(0.5*(v(outp)+v(outn)) - v(vcm))
print servo
{% endif %}
{% for probe in probes %}
print {{ probe }}
{% endfor %}
ac dec {{ points_per_decade }} {{ fstart }} {{ fstop }}
let h = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata {{ data }} h
{% if noise_stop %}
noise v(outp,outn) Vin dec {{ noise_points }} {{ noise_start }} {{ noise_stop }} 1
{% if contributions %}
print all
{% else %}
print inoise_total
{% endif %}
{% endif %}
.endc
.end
