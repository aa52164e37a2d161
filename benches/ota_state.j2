{% if ideal_loop %}
* comparison only: phi1 held closed and an ideal common-mode loop onto the cell's cmfb net
Vphi1 phi1 0 {{ vdd }}
Vphi1b phi1b 0 0
Vphi2 phi2 0 0
Vphi2b phi2b 0 {{ vdd }}
Bcmfb xdut.cmfb 0 v = v(xdut.vbn) + {{ cm_gain }}*(0.5*(v(outp)+v(outn)) - v(vcm))
{% else %}
* Common-mode loop held static: phi1 closed, and phi2 at a level that closes the bottom-plate
* switches (cmfb to vbn) but leaves the top-plate transmission gates open.
Vphi1 phi1 0 {{ vdd }}
Vphi1b phi1b 0 0
Vphi2 phi2 0 {{ static_phi2 }}
Vphi2b phi2b 0 {{ vdd }}

* Output common mode held at the ports by equal currents into both outputs, which the
* differential signal does not see.
Bcmp outp 0 i = {{ cm_servo }}*(0.5*(v(outp)+v(outn)) - v(vcm))
Bcmn outn 0 i = {{ cm_servo }}*(0.5*(v(outp)+v(outn)) - v(vcm))
{% endif %}
