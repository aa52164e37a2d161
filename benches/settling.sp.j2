* Settling of the OTA in a switched-capacitor integrator, full-scale step in the shortest phase
.include {{ header }}
.include {{ netlist }}
.include {{ bias }}
.include {{ array }}

* OTA of integrator {{ integrator }}, its virtual grounds crossed for negative feedback
Xdut vdd vss vgn vgp outp outn vcm ibias phi1 phi1b phi2 phi2b ota

* bias generator: ibias through an ammeter, the other outputs sink from vdd
Xbias vdd vss {{ bias_nets | join(" ") }} lpf5_bias
Vibias ibias {{ bias_output }} 0

* supplies
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vcm vcm 0 {{ vcm }}

* integrator {{ integrator }}'s capacitors
Xarray {{ array_ports | join(" ") }} {{ array_cell }}

* switches
{% for item in switches %}
X{{ item.name }} {{ item.drain }} {{ item.gate }} {{ item.source }} {{ item.body }} {{ item.model }} w={{ item.w }} l={{ item.l }} ng=1
{% endfor %}

* sampling capacitors of the stages that read this output, top plates on vcm
{% for item in capacitors %}
X{{ item.name }} {{ item.top }} {{ item.bottom }} cap_cmim w={{ item.w }} l={{ item.l }}
{% endfor %}
{% if output_load %}

* load of the filter output
Cloadp outp 0 {{ output_load }}
Cloadn outn 0 {{ output_load }}
{% endif %}

* clocks, the step period's transfer phase held to the end of the run
{% for name, points in clocks %}
V{{ name }} {{ name }} 0 pwl(
{% for time, level in points %}
+ {{ time }} {{ level }}
{% endfor %}
+ )
{% endfor %}

* source levels of the branches, vcm until the step period
{% for name, points in levels %}
V{{ name }} {{ name }} 0 pwl(
{% for time, level in points %}
+ {{ time }} {{ level }}
{% endfor %}
+ )
{% endfor %}

* integrator state before the step, and cmfb, which floats at DC
.ic v(outp)={{ start_p }} v(outn)={{ start_n }} v(vgp)={{ vcm }} v(vgn)={{ vcm }} v(xdut.cmfb)={{ cmfb_start }}

.options reltol={{ reltol }}

.control
tran {{ step }} {{ stop }}
set wr_singlescale
set wr_vecnames
rusage trantime tranpoints
wrdata {{ data }} v(outp) v(outn) i(vibias)
{% for probe in probes %}
print {{ probe }}
{% endfor %}
.endc
.end
