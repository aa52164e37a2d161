* OTA devices alone at their operating points in the cell: gate-referred noise of each
.include {{ header }}

{% for device in devices %}
* {{ device.name }}
Vg_{{ device.name }} g_{{ device.name }} 0 dc {{ device.gate }} ac 1
Vs_{{ device.name }} s_{{ device.name }} 0 {{ device.source }}
Vb_{{ device.name }} b_{{ device.name }} 0 {{ device.bulk }}
Vd_{{ device.name }} supply_{{ device.name }} 0 {{ device.drain }}
Vsense_{{ device.name }} supply_{{ device.name }} d_{{ device.name }} 0
X{{ device.name }} d_{{ device.name }} g_{{ device.name }} s_{{ device.name }} b_{{ device.name }} {{ device.model }} w={{ device.w }} l={{ device.l }} ng={{ device.ng }}
H_{{ device.name }} n_{{ device.name }} 0 Vsense_{{ device.name }} 1
{% endfor %}

.control
{% for device in devices %}
noise v(n_{{ device.name }}) Vg_{{ device.name }} dec {{ points }} {{ start }} {{ stop }}
let gate_noise_{{ device.name | lower }} = inoise_total
print gate_noise_{{ device.name | lower }}
{% endfor %}
.endc
.end
