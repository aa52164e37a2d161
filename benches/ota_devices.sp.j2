* OTA unit devices at their design currents and drain-source voltages
.include {{ header }}

Vdd vdd 0 {{ vdd }}

{% for row in rows %}
* {{ row.name }}
{% if row.kind == "switch" %}
Vg_{{ row.name }} g_{{ row.name }} 0 {{ vdd }}
Vs_{{ row.name }} s_{{ row.name }} 0 {{ row.level }}
Vd_{{ row.name }} d_{{ row.name }} 0 {{ row.level + 1e-3 }}
X{{ row.name }} d_{{ row.name }} g_{{ row.name }} s_{{ row.name }} 0 sg13_hv_nmos w={{ row.w }} l={{ row.l }} ng={{ row.ng }}
{% elif row.kind == "pswitch" %}
Vg_{{ row.name }} g_{{ row.name }} 0 0
Vs_{{ row.name }} s_{{ row.name }} 0 {{ row.level }}
Vd_{{ row.name }} d_{{ row.name }} 0 {{ row.level + 1e-3 }}
X{{ row.name }} d_{{ row.name }} g_{{ row.name }} s_{{ row.name }} vdd sg13_hv_pmos w={{ row.w }} l={{ row.l }} ng={{ row.ng }}
{% elif row.kind == "nmos" %}
I_{{ row.name }} vdd g_{{ row.name }} {{ row.current }}
Xr{{ row.name }} g_{{ row.name }} g_{{ row.name }} 0 0 sg13_hv_nmos w={{ row.w }} l={{ row.l }} ng={{ row.ng }}
X{{ row.name }} d_{{ row.name }} g_{{ row.name }} 0 0 sg13_hv_nmos w={{ row.w }} l={{ row.l }} ng={{ row.ng }}
Vd_{{ row.name }} d_{{ row.name }} 0 {{ row.vds }}
{% else %}
I_{{ row.name }} g_{{ row.name }} 0 {{ row.current }}
Xr{{ row.name }} g_{{ row.name }} g_{{ row.name }} vdd vdd sg13_hv_pmos w={{ row.w }} l={{ row.l }} ng={{ row.ng }}
X{{ row.name }} d_{{ row.name }} g_{{ row.name }} vdd vdd sg13_hv_pmos w={{ row.w }} l={{ row.l }} ng={{ row.ng }}
Vd_{{ row.name }} d_{{ row.name }} 0 {{ vdd - row.vds }}
{% endif %}
{% endfor %}

.control
op
{% for row in rows %}
{% set model = "pmos" if row.kind in ("pmos", "pswitch") else "nmos" %}
print v(g_{{ row.name }}) @n.x{{ row.name | lower }}.nsg13_hv_{{ model }}[ids] @n.x{{ row.name | lower }}.nsg13_hv_{{ model }}[gm] @n.x{{ row.name | lower }}.nsg13_hv_{{ model }}[gds] @n.x{{ row.name | lower }}.nsg13_hv_{{ model }}[vth] @n.x{{ row.name | lower }}.nsg13_hv_{{ model }}[vdss] @n.x{{ row.name | lower }}.nsg13_hv_{{ model }}[cgg]
{% endfor %}
.endc
.end
