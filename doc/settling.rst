Settling bench
==============

The settling bench holds the OTA to the settling that the sizing stage sizes it for. It runs the extracted OTA in a fully differential switched-capacitor integrator, fed by the extracted bias generator, and gives it a full-scale step in the shortest phase. Its figure is ``settling.error_pct``, which the locked row ``settling`` holds to at most 0.05% at every corner on the ota cell. The bench is ``goplas/benches/settling.py`` with the deck template ``benches/settling.sp.j2``, and sign-off runs it once per corner as the ``settling`` bench of ``signoff/lpf5.toml``.

Circuit
-------

The bench takes the integrator whose settling the OTA stage predicts worst at the corner (the slowest entry of ``ota.predicted.<corner>.settling`` in the record). For lpf5 that is integrator 5 on phi2 at all three corners, with 15.69 pF of integrating capacitor and 1.71, 0.80 and 0.80 pF of branch capacitors at typ. We use its extracted array (``build/extracted/lpf5_caps5.spice``) rather than cap_cmim at the record's values, because the array carries the drawn wiring and plate parasitics on the virtual ground and the output, which the sizing stage only estimates, and its dummies tied to vss as in the filter.

.. list-table::
   :header-rows: 1

   * - part
     - what the bench places
   * - OTA
     - ``$SIGNOFF_NETLIST`` (the extracted ota cell), ``vgp`` on ``inn`` and ``vgn`` on ``inp``
   * - bias
     - ``build/extracted/lpf5_bias.spice``; ``ib5`` sinks from the OTA's ``ibias`` through a zero-volt source that the bench reads
   * - other bias outputs
     - ``ib1`` to ``ib4`` tied to vdd, so each sinks its current from the supply. Every output has its own drain, so this leaves ``ib5`` alone.
   * - capacitors
     - the extracted array of integrator 5, ports as its subcircuit names them
   * - top-plate switches
     - ``sh`` to vcm on phi1 and ``sh`` to the virtual ground on phi2, hv NMOS 0.15/0.45 µm, as the switch stage sized ``i5.sh.vcm`` and ``i5.sh.vg``
   * - bottom-plate switches
     - on each plate ``a1`` to ``a3`` of each half, one transmission gate to a level on phi1d and one to a level on phi2d, hv NMOS 0.15/0.45 µm with hv PMOS 0.15/0.4 µm, the sizes of ``i5.a<m>.source``
   * - output load
     - every branch of the filter that samples integrator 5 (integrator 4 branch 2 and integrator 5 branch 2 on phi2d, integrator 5 branch 3 on phi1d), each as cap_cmim cells of the record's geometry behind its own transmission gate and vcm switch, top plate on vcm
   * - filter load
     - 2 pF on each output, the specification's load

Two parts differ from the filter on purpose. In the filter, a plate's switch on its other phase ties it to vcm. A plate reset to vcm can move at most 1.65 V within the supply, and the full-scale step needs 2.37 V on every plate, so the bench replaces that switch with a transmission gate of the source switch's size to a second level. Integrator 5's own damping branches carry the step in the bench, so their load on the output is drawn again as separate capacitors, as the sizing stage counts it. The next stage's top-plate switch is left out, because it ties the plate to vcm or to a virtual ground at vcm.

Clocks and step
---------------

The clocks are ideal PWL sources, since the system provides them. The period is 10 µs. The transfer phase (phi2) lasts the record's settling window of 3.5 µs from the start of its rise to the start of its fall, which is the shortest phase at 40% duty less the largest gap. The non-overlap gap is 200 ns between one phase's falling edge and the other's rising edge, the edges take 10 ns, and phi1d and phi2d follow phi1 and phi2 by 20 ns. phi1 then lasts 6.08 µs. phi1 is closed at t = 0.

The run starts with ``.ic`` at a differential output of −0.5 V (``outp`` at vcm − 0.25 V, ``outn`` at vcm + 0.25 V), both virtual grounds at vcm, and ``cmfb`` at the record's predicted ``vbn``. For six periods every plate level sits at vcm, so no charge moves and the common-mode loop settles. In the step period each half's plates sit at vcm ± 1.186 V on phi1d and move to vcm ∓ 1.186 V on phi2d, a step of 2.372 V on every plate of a half. That is 0.5 V × C\ :sub:`I`/ΣC\ :sub:`branch` (15.69 pF/3.31 pF at typ), which moves each output 0.5 V, from −0.5 V to +0.5 V differential. The sizing comparison used 2.26 V, because it divided by the virtual ground's whole capacitance including its wiring, which takes no part in the charge transfer. The step period's phi2 is then held closed for another 30 µs.

Figure
------

The bench reads the differential output at three instants of the one run: v\ :sub:`start` at the start of the step period's phi2, v\ :sub:`end` at the end of the 3.5 µs phase, and v\ :sub:`settled` at the end of the held phase. The figure is

   error_pct = \|v\ :sub:`end` − v\ :sub:`settled`\| / \|v\ :sub:`settled` − v\ :sub:`start`\| × 100.

The run fails, and gives no figure, when any of these holds:

.. list-table::
   :header-rows: 1

   * - case
     - limit
   * - step away from full scale
     - v\ :sub:`settled` − v\ :sub:`start` more than 5% away from 1 V
   * - start away from the step's start
     - v\ :sub:`start` more than 5% of the step away from −0.5 V
   * - reference not settled
     - v\ :sub:`settled` moved more than 10\ :sup:`−5` of the step over the last 15 µs of the hold (a fiftieth of the row)
   * - common mode off
     - output common mode more than 100 mV from vcm before the step
   * - dead bias
     - current into ``ib5`` outside 0.5 to 2 µA
   * - simulation
     - any ngspice error, a missing or garbled column or print

The deck runs with reltol 10\ :sup:`−5` and a time step of an 80th of the period (125 ns). Before the bias generator landed, the deck at tt on the extracted OTA with ideal 1 µA sinks in place of the bias read 3.061% at these settings, 3.058% at reltol 10\ :sup:`−4`, 3.138% at reltol 10\ :sup:`−3` and 3.018% at a 2 ns step.

Results
-------

``signoff sim signoff/lpf5.toml settling --corner <corner>`` at commit 17b32a6, on the extracted OTA, bias generator and array:

.. list-table::
   :header-rows: 1

   * - corner
     - ``ibias`` (µA)
     - tail (µA)
     - g\ :sub:`m,in` (µS)
     - v\ :sub:`end` (V)
     - error_pct (%)
     - time to 0.05% (µs)
   * - tt
     - 1.000
     - 6.00
     - 62.6
     - 0.4699
     - 3.04
     - 4.36
   * - slow_hot
     - 1.208
     - 7.24
     - 56.4
     - 0.4988
     - 0.153
     - 3.77
   * - fast_cold
     - 0.675
     - 4.05
     - 56.8
     - −0.3629
     - 86.2
     - 6.40

The row is missed at every corner, by a factor of 3 at slow_hot, 61 at tt and 1700 at fast_cold. Two effects add up. When the plates step, the virtual ground jumps and the output first follows it through the integrating capacitor, 1.44 to 1.59 times the final output change in the wrong direction, so the OTA slews over 2.4 to 2.6 times the step. The sizing stage's figure leaves this kick out (see the OTA sizing note, where the same step took 4.0 to 4.3 µs). The bias generator also gives 0.675 µA at fast_cold, so the tail carries 4.05 µA there and the slew rate drops to 0.23 V/µs. By hand, with g\ :sub:`m` following the current, this step would settle within the phase with 1.2 times the tail current at tt and 1.8 times at fast_cold, before the extra time that the bench shows over the hand figure. The largest charge transfer that the filter itself makes is about a fifth of this step (OTA sizing note).

Hand calculation
----------------

The bench's log carries a hand calculation of the same step, as the sizing stage's ``settle()`` does it: slewing at (I\ :sub:`tail`/2)/C\ :sub:`out` until the error is within the pair's linear range SR·τ, then linear settling with τ = C\ :sub:`out`/(β g\ :sub:`m,in`). g\ :sub:`m,in` is the sum over the fingers of each input device and I\ :sub:`tail` the sum over the tail's fingers, both read from the OTA's operating point at the end of the held phase. C\ :sub:`out` and β come from the record's load of integrator 5 on phi2 at the corner's capacitors, with the input pair's C\ :sub:`gg` from the same operating point. The distance slewed adds the kick, C\ :sub:`I`\ :sup:`2`/((C\ :sub:`I` + C\ :sub:`L`) C\ :sub:`vg` + C\ :sub:`I` C\ :sub:`L`) of the step. The phase available is 3.48 µs, the window less the delay of phi2d.

.. list-table::
   :header-rows: 1

   * - corner
     - kick
     - SR (V/µs)
     - τ (ns)
     - slewing (µs)
     - time to 0.05%, hand (µs)
     - time to 0.05%, bench (µs)
     - error, hand (%)
     - error, bench (%)
   * - tt
     - 1.51
     - 0.364
     - 165.5
     - 3.29
     - 4.20
     - 4.36
     - 3.77
     - 3.04
   * - slow_hot
     - 1.44
     - 0.464
     - 174.5
     - 2.45
     - 3.46
     - 3.77
     - 0.044
     - 0.153
   * - fast_cold
     - 1.59
     - 0.233
     - 191.5
     - 5.35
     - 6.34
     - 6.40
     - 96.3
     - 86.2

The times to 0.05% agree within 9%. A factor of 2 on g\ :sub:`m`, the load, the feedback factor or the tail current moves the hand time by 10% to 100%, so the comparison catches each of them. The error itself is exponential in the time that is left, and near the end of the phase 10% of time is a factor of 1.5 to 3.5 in the error, which is why slow_hot reads 0.044% by hand and 0.153% in the bench. The bench settles later than the hand figure because the switches' on-resistance and the array's wiring slow the transfer, and neither is in the hand calculation.

``tests/test_bench_settling.py`` runs the bench at tt on the schematic netlists (``python3 -m goplas.benches.settling --compare FOLDER --corner tt`` does the same by hand) and holds the time to 0.05% within 8% of the hand time, and the hand time to the bench's error within 8% of the phase. At commit 17b32a6 the run read 2.00% and 4.24 µs against 3.78% and 4.20 µs by hand.

Half-tail fault
---------------

``tests/faults/half_tail.patch`` halves the tail of the chosen OTA after the sizing stage's search (MPT at 6 of its 12 fingers). The record's predictions are those of the full tail, so ``goplas check`` passes. The ``half_tail`` entry of ``signoff/lpf5.toml`` remakes the record, the OTA's schematic in ``cells/``, its netlist and its layout, and expects ``spec:settling`` to fail.

By hand, half the tail halves the slew rate and lowers g\ :sub:`m,in` by about 45%. At tt the distance slewed, 1.26 V on each side with the kick, then takes 6.6 µs instead of 3.3 µs, so at the end of the 3.5 µs phase the output has not yet crossed back over its start. The schematic runs below are ``signoff sim signoff/lpf5.toml settling --schematic --corner <corner>`` in a copy at commit 17b32a6, with and without the patch, on the extracted bias generator and array.

.. list-table::
   :header-rows: 1

   * - corner
     - clean error (%)
     - clean time to 0.05% (µs)
     - half-tail error (%)
     - half-tail time to 0.05% (µs)
     - half-tail error by hand (%)
   * - tt
     - 3.01
     - 4.35
     - 113
     - 8.15
     - 125
   * - slow_hot
     - 0.144
     - 3.75
     - 71.7
     - 6.78
     - 82
   * - fast_cold
     - 89.2
     - 6.39
     - 157
     - 12.27
     - 178

The half-tail OTA misses the row by far at every corner, but so does the clean one, so the fault turns no passing row into a failing one and sign-off can't count it as caught. The entry stays in place, and the fault is a listed miss until the clean OTA meets the row. At slow_hot, the corner nearest to passing, the fault moves the figure from 0.144% to 71.7%.

Cost
----

The same sign-off runs give ngspice's own transient time (``rusage trantime``) at one thread. The run covers 9.98 clock periods. The deck holds 210 MOS instances (120 in the extracted OTA, 44 in the extracted bias generator and 46 switches), 462 capacitors (the arrays' and cells' cap_cmim, the extracted wiring and the two load capacitors) and 22 resistors (20 rppd segments and two substrate ties of the array). The budget of design review R17 counts MOS devices, so the figure divides by the 210 MOS instances. The 89 schematic MOS devices of the same deck (28 in the OTA, 15 in the bias generator and the 46 switches) would give 2.4 times as much. The time step of 125 ns is a cap only, and ngspice takes 380 to 400 points a period, because eight clock edges a period and the slewing output need shorter steps.

.. list-table::
   :header-rows: 1

   * - corner
     - transient time (s)
     - time points
     - ms per MOS and period
     - ms per device and period
   * - tt
     - 18.14
     - 3 901
     - 8.7
     - 2.6
   * - slow_hot
     - 12.84
     - 3 766
     - 6.1
     - 1.9
   * - fast_cold
     - 16.09
     - 4 042
     - 7.7
     - 2.3

These runs shared the machine with other simulations, two of them ours, so the times vary by about 40%. At 6.1 to 8.7 ms a MOS device and period the bench is 4 to 5 times over the 1.6 ms budget. Per device of every kind it is 1.9 to 2.6 ms, still over. In the runs with ideal bias sinks, reltol 10\ :sup:`−4` took 5.6 s against 8.8 s at 10\ :sup:`−5` for the same figure within 0.1%, so it is the first lever if the figure holds its accuracy near the row.
