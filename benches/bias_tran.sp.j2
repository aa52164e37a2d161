* Bias generator from a supply ramp, each output feeding the bias input of one OTA
.include {{ header }}
.include {{ netlist }}

Xdut vdd vss {{ outputs | join(" ") }} lpf5_bias

* supply ramp from 0 V, and vcm from outside following it
Vdd vdd 0 pwl(0 0 {{ ramp }} {{ vdd }})
Vss vss 0 0
Vcm vcm 0 pwl(0 0 {{ ramp }} {{ vcm }})

* Each output sinks the ibias pin of its own OTA through a zero-volt source, which reads the output's
* current. The OTAs sit in their reset phase (phi1 closed, phi2 open), inputs at vcm.
{% for output in outputs %}
V{{ output }} ibias_{{ output }} {{ output }} 0
Xota_{{ output }} vdd vss vcm vcm outp_{{ output }} outn_{{ output }} vcm ibias_{{ output }} vdd vss vss vdd ota
{% endfor %}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
set wr_singlescale
set wr_vecnames
rusage trantime tranpoints
wrdata {{ data }} v(vdd){% for output in outputs %} i(v{{ output }}){% endfor %}

.endc
.end
