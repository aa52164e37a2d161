* Bias generator at one corner, each output into the bias diode of its OTA, the input stage of one OTA on ib1
.include {{ header }}
.include {{ netlist }}

Xdut vdd vss {{ outputs | join(" ") }} lpf5_bias

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vcm vcm 0 {{ vcm }}

{% for output in outputs %}
V{{ output }} ibias_{{ output }} {{ output }} 0
Xmpb_{{ output }} ibias_{{ output }} ibias_{{ output }} vdd vdd sg13_hv_pmos w={{ mpb.w_um }}u l={{ mpb.l_um }}u ng={{ mpb.ng }}
{% endfor %}

* tail and input pair of the OTA on ib1, inputs at vcm, drains held at the folding node's design voltage
Xmpt tail ibias_ib1 vdd vdd sg13_hv_pmos w={{ mpt.w_um }}u l={{ mpt.l_um }}u ng={{ mpt.ng }}
Xmp1 x1 vcm tail vdd sg13_hv_pmos w={{ mp1.w_um }}u l={{ mp1.l_um }}u ng={{ mp1.ng }}
Xmp2 x2 vcm tail vdd sg13_hv_pmos w={{ mp1.w_um }}u l={{ mp1.l_um }}u ng={{ mp1.ng }}
Vx1 x1 0 {{ folding }}
Vx2 x2 0 {{ folding }}

.control
op
print{% for output in outputs %} i(v{{ output }}){% endfor %} i(vx1) i(vx2)
print @n.xmp1.nsg13_hv_pmos[gm] @n.xmp1.nsg13_hv_pmos[cgg] i(vdd)
.endc
.end
