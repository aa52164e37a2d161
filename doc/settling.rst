Settling bench
==============

The settling bench holds the OTA to the settling that the sizing stage sizes it for. It runs the extracted OTA in a fully differential switched-capacitor integrator, fed by the extracted bias generator, and gives it the integrator's full-scale transfer in the shortest phase. Its figure is ``settling.error_pct``, which the locked row ``settling`` holds to at most 0.05% at every corner on the ota cell. The bench is ``goplas/benches/settling.py`` with the deck template ``benches/settling.sp.j2``, and sign-off runs it once per corner as the ``settling`` bench of ``signoff/lpf5.toml``.

Circuit
-------

The bench takes the integrator whose settling the OTA stage predicts worst at the corner (the slowest entry of ``ota.predicted.<corner>.settling`` in the record). For lpf5 that is integrator 5 on phi2 at tt and slow_hot, with 15.69 pF of integrating capacitor and 1.71, 0.80 and 0.80 pF of branch capacitors at typ, and integrator 1 on phi2 at fast_cold, with 18.82 pF and 0.99, 0.96, 0.96 and 1.62 pF at wcs. We use the integrator's extracted array (``build/extracted/lpf5_caps<k>.spice``) rather than cap_cmim at the record's values, because the array carries the drawn wiring and plate parasitics on the virtual ground and the output, which the sizing stage only estimates, and its dummies tied to vss as in the filter.

.. list-table::
   :header-rows: 1

   * - part
     - what the bench places
   * - OTA
     - ``$SIGNOFF_NETLIST`` (the extracted ota cell), ``vgp`` on ``inn`` and ``vgn`` on ``inp``
   * - bias
     - ``build/extracted/lpf5_bias.spice``; ``ib<k>`` sinks from the OTA's ``ibias`` through a zero-volt source that the bench reads
   * - other bias outputs
     - tied to vdd, so each sinks its current from the supply. Every output has its own drain, so this leaves ``ib<k>`` alone.
   * - capacitors
     - the extracted array of integrator k, ports as its subcircuit names them
   * - top-plate switches
     - ``sh`` to vcm on the other phase and ``sh`` to the virtual ground on the transfer phase, hv NMOS 0.15/0.45 µm, as the switch stage sized ``i<k>.sh.vcm`` and ``i<k>.sh.vg``
   * - bottom-plate switches
     - on each plate ``a<m>`` of each half, the source switch (transmission gate, hv NMOS 0.15/0.45 µm with hv PMOS 0.15/0.4 µm) to the branch's source level on its delayed sampling phase, and the vcm switch (hv NMOS 0.15/0.45 µm) to vcm on the other delayed phase, the sizes of ``i<k>.a<m>.source`` and ``i<k>.a<m>.vcm``
   * - branch sources
     - one ideal level a branch and half, standing for the filter input or the integrator output that the branch samples
   * - output load
     - every branch of the filter that samples integrator k, each as cap_cmim cells of the record's geometry behind its own transmission gate and vcm switch, top plate on vcm (for integrator 5, integrator 4 branch 2 and integrator 5 branch 2 on phi2d and integrator 5 branch 3 on phi1d; for integrator 1, integrator 1 branches 2 and 3 and integrator 2 branch 1)
   * - filter load
     - 2 pF on each output of integrator 5, the specification's load

Every plate is switched as in the filter. One part differs on purpose. An integrator's own damping branches sample its output, but in the bench their plates are driven from ideal levels so that they carry the full-scale step, and their load on the output is drawn again as separate capacitors, as the sizing stage counts it. The next stage's top-plate switch is left out, because it ties the plate to vcm or to a virtual ground at vcm.

Clocks and step
---------------

The clocks are ideal PWL sources, since the system provides them. The period is 10 µs. The transfer phase lasts the record's settling window of 3.5 µs from the start of its rise to the start of its fall, which is the shortest phase at 40% duty less the largest gap. The non-overlap gap is 200 ns between one phase's falling edge and the other's rising edge, the edges take 10 ns, and the delayed phases follow by 20 ns. The other phase then lasts 6.08 µs and is closed at t = 0.

The step is the largest charge transfer that the filter makes, the one the sizing stage sizes the OTA for. Every branch carries its source's full-scale peak (0.5 V a side from the filter input, 0.25 V a side from an integrator output, switch stage's ``source_peaks``), with the signs aligned so that all branches move the output the same way. One side's output then moves

   V\ :sub:`step` = Σ C\ :sub:`b` V\ :sub:`peak,b` / C\ :sub:`I`

in one transfer, which is 73.15, 19.02, 16.64, 20.61 and 52.71 mV for integrators 1 to 5 at every capacitor corner.

The run starts with ``.ic`` at a differential output of −V\ :sub:`step` (``outp`` at vcm − V\ :sub:`step`/2, ``outn`` at vcm + V\ :sub:`step`/2), both virtual grounds at vcm, and ``cmfb`` at the record's predicted ``vbn``. For six periods every source level sits at vcm, so no charge moves and the common-mode loop settles. A branch sampled on the transfer phase then gets its level in the step period's other phase, and a branch sampled on the other phase in the transfer phase of the period ahead, each while its source switch is open. On the p half a branch sampled on the transfer phase goes from vcm to vcm − V\ :sub:`peak` at the transfer, and one sampled on the other phase from vcm + V\ :sub:`peak` to vcm, and the n half mirrors both. For integrator 5 that moves the differential output from −52.7 mV to +52.7 mV. The step period's transfer phase is then held closed for another 30 µs.

Figure
------

The bench reads the differential output at three instants of the one run: v\ :sub:`start` at the start of the step period's transfer phase, v\ :sub:`end` at the end of the 3.5 µs phase, and v\ :sub:`settled` at the end of the held phase. The figure is

   error_pct = \|v\ :sub:`end` − v\ :sub:`settled`\| / \|v\ :sub:`settled` − v\ :sub:`start`\| × 100.

The run fails, and gives no figure, when any of these holds:

.. list-table::
   :header-rows: 1

   * - case
     - limit
   * - step away from full scale
     - v\ :sub:`settled` − v\ :sub:`start` more than 5% away from 2 V\ :sub:`step`
   * - start away from the step's start
     - v\ :sub:`start` more than 5% of the step away from −V\ :sub:`step`
   * - reference not settled
     - v\ :sub:`settled` moved more than 10\ :sup:`−5` of the step over the last 15 µs of the hold (a fiftieth of the row)
   * - common mode off
     - output common mode more than 100 mV from vcm before the step
   * - dead bias
     - current into ``ib<k>`` outside 0.5 to 2 µA
   * - simulation
     - any ngspice error, a missing or garbled column or print

The common-mode limit does not scale with the step. It only tells a running common-mode loop from a stuck one. At the start of the transfer phase the common mode reads 34 to 38 mV above vcm at the three corners, because the refresh capacitors have just been switched, and 8 to 11 mV at the end of the held phase.

The deck runs with reltol 10\ :sup:`−5` and a time step of an 80th of the period (125 ns). At tt on the extracted netlists, ``python3 -m goplas.benches.settling --compare FOLDER --corner tt --extracted --points 5000`` (a 2 ns step) at commit 93ffd60 reads 0.00114% and 2.44 µs to 0.05%, against 0.00109% and 2.43 µs at the bench's own setting. The time step therefore moves the time to 0.05% by 0.5%, and the figure stays 44 times inside the row.

Results
-------

``signoff sim signoff/lpf5.toml settling --corner <corner>`` at commit 93ffd60, on the extracted OTA, bias generator and array:

.. list-table::
   :header-rows: 1

   * - corner
     - integrator
     - V\ :sub:`step` (mV)
     - ``ibias`` (µA)
     - tail (µA)
     - g\ :sub:`m,in` (µS)
     - v\ :sub:`settled` − v\ :sub:`start` (mV)
     - error_pct (%)
     - time to 0.05% (µs)
   * - tt
     - 5
     - 52.71
     - 1.000
     - 5.00
     - 52.2
     - 102.89
     - 0.00109
     - 2.43
   * - slow_hot
     - 5
     - 52.71
     - 1.208
     - 6.03
     - 47.0
     - 102.63
     - 0.00292
     - 2.63
   * - fast_cold
     - 1
     - 73.14
     - 0.675
     - 3.37
     - 47.3
     - 144.46
     - 0.00608
     - 2.88

The trim banks later regenerated the arrays of integrators 2 and 3, and integrator 1's load includes a sampling branch of integrator 2. The sign-off run of ``.ci/run`` at commit a14639a read 0.00109% at tt, 0.00292% at slow_hot and 0.00541% at fast_cold (integrator 1, 2.85 µs to 0.05%, hand kick 1.591 against 1.569 above).

The row holds at every corner, by a factor of 8 at fast_cold, 17 at slow_hot and 46 at tt. The output reaches 0.05% 0.60 µs before the end of the phase at fast_cold, the corner with the least margin, where the bias generator gives 0.675 µA and the capacitors are at wcs. The output moves 1.2 to 2.6% less than 2 V\ :sub:`step`, because the extracted array's plates also couple to other nets than the top plate.

Hand calculation
----------------

The bench's log carries a hand calculation of the same step with the sizing stage's own function (``ota_sizing.transfer_settling()``). When the plates step, the virtual ground jumps, and before the OTA answers the output follows it through the integrating capacitor by

   kick = C\ :sub:`I`\ :sup:`2` / ((C\ :sub:`I` + C\ :sub:`L`) C\ :sub:`vg` + C\ :sub:`I` C\ :sub:`L`)

of the step, in the wrong direction. C\ :sub:`vg` is everything on the virtual ground but C\ :sub:`I` (branch capacitors, wiring and the input pair's C\ :sub:`gg`) and C\ :sub:`L` everything on the output. It is the charge balance of the two nodes with the OTA's output current still zero. The OTA then slews at (I\ :sub:`tail`/2)/C\ :sub:`out` over V\ :sub:`step` (1 + kick) until the error is within the pair's linear range SR·τ, and settles linearly with τ = C\ :sub:`out`/(β g\ :sub:`m,in`) into 0.05% of V\ :sub:`step`. g\ :sub:`m,in` is the sum over the fingers of each input device and I\ :sub:`tail` the sum over the tail's fingers, both read from the OTA's operating point at the end of the held phase. C\ :sub:`out`, β and the kick come from the record's load of the integrator at the corner's capacitors, with the input pair's C\ :sub:`gg` from the same operating point (2.07 to 2.13 pF). The phase available is 3.48 µs, the window less the delay of the delayed phase. The last column is the sizing stage's own prediction for the same integrator, with the tables' g\ :sub:`m` and the bias stage's predicted current.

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
     - time to 0.05%, sizing (µs)
   * - tt
     - 1.265
     - 0.273
     - 237.6
     - 0.20
     - 2.05
     - 2.43
     - 0.00012
     - 0.00109
     - 2.19
   * - slow_hot
     - 1.192
     - 0.348
     - 252.4
     - 0.08
     - 2.13
     - 2.63
     - 0.00024
     - 0.00292
     - 2.33
   * - fast_cold
     - 1.569
     - 0.191
     - 253.4
     - 0.73
     - 2.55
     - 2.88
     - 0.0013
     - 0.0061
     - 2.66

The bench takes 13 to 24% longer than the hand figure and 8 to 13% longer than the sizing's prediction. With this step the pair slews for at most 0.73 µs, and most of the time is linear settling, so the parts that the hand figure leaves out count in full. The switches in the loop are the largest of them. The virtual-ground switch alone has an R\ :sub:`on`·C of about 100 ns in the switch stage's record, against τ of 240 to 250 ns, and the OTA's second pole gives only 65.7 to 67.0° of phase margin in the OTA bench. Without the switches, the sizing comparison of the OTA sizing note (the same transfer as a capacitive amplifier) agrees with the hand figure within 10%. A 10% shorter time is a factor of 2 to 3 in the error, which is why the errors differ by a factor of 5 to 12.

``tests/test_bench_settling.py`` runs the bench at tt on the schematic netlists (``python3 -m goplas.benches.settling --compare FOLDER --corner tt`` does the same outside the test) and holds the time to 0.05% within 8% of the hand time, and the hand time to the bench's error within 8% of the phase. At commit 93ffd60 the run reads 0.00058% and 2.37 µs against 0.00013% and 2.06 µs by hand, 15% apart, so the test stays as a strict xfail with that reason.

Half-tail fault
---------------

``tests/faults/half_tail.patch`` halves the tail of the chosen OTA after the sizing stage's search (MPT at 5 of its 10 fingers). The record's predictions are those of the full tail, so ``goplas check`` passes. The ``half_tail`` entry of ``signoff/lpf5.toml`` remakes the record, the OTA's schematic in ``cells/``, its netlist and its layout, and expects ``spec:settling`` to fail.

By hand, half the tail halves the slew rate and lowers g\ :sub:`m,in` by about 45%, so τ grows from 239 to 412 ns at tt and the time to 0.05% from 2.06 to 3.62 µs, past the 3.48 µs phase. The schematic runs below are ``signoff sim signoff/lpf5.toml settling --schematic --corner <corner>`` at commit 93ffd60, in the worktree and in a copy with the patch applied and rebuilt as the fault entry does, both on the extracted bias generator and array.

.. list-table::
   :header-rows: 1

   * - corner
     - clean error (%)
     - clean time to 0.05% (µs)
     - half-tail error (%)
     - half-tail time to 0.05% (µs)
     - half-tail error by hand (%)
   * - tt
     - 0.00058
     - 2.37
     - 0.125
     - 3.90
     - 0.071
   * - slow_hot
     - 0.00219
     - 2.56
     - 0.172
     - 4.07
     - 0.088
   * - fast_cold
     - 0.00475
     - 2.83
     - 0.973
     - 4.90
     - 0.709

The clean OTA meets the row at every corner, and the half-tail OTA misses it at every corner, by a factor of 2.5 at tt, 3.4 at slow_hot and 19 at fast_cold. The fault moves the figure by a factor of 79 to 215. The stage's worst settling is 2.66 µs against the 3.5 µs window. The noise target sets the tail at 5 µA, one step above the 4 µA that settling alone would allow (OTA sizing note), so half the tail lands past the window at every corner.

Cost
----

The extracted sign-off runs of the Results section give ngspice's own transient time (``rusage trantime``) at one thread. The run covers 9.98 clock periods. For integrator 5 the deck holds 218 MOS instances (134 in the extracted OTA, 44 in the extracted bias generator and 40 switches), 466 capacitors (the arrays' and cells' cap_cmim, the extracted wiring and the two load capacitors) and 22 resistors (20 rppd segments and two substrate ties of the array). For integrator 1 it holds 224 MOS instances (46 switches), 490 capacitors and 22 resistors. The budget of design review R17 counts MOS devices, so the figure divides by the MOS instances. The 83 schematic MOS devices of the same deck for integrator 5 (28 in the OTA, 15 in the bias generator and the 40 switches) would give 2.6 times as much. The time step of 125 ns is a cap only, and ngspice takes 330 to 380 points a period, because eight clock edges a period and the moving output need shorter steps.

.. list-table::
   :header-rows: 1

   * - corner
     - transient time (s)
     - time points
     - ms per MOS and period
     - ms per device and period
   * - tt
     - 11.77
     - 3 528
     - 5.4
     - 1.7
   * - slow_hot
     - 10.54
     - 3 337
     - 4.8
     - 1.5
   * - fast_cold
     - 17.83
     - 3 776
     - 8.0
     - 2.4

The tt and slow_hot runs shared the machine with each other and with other simulations, so the times vary by about 40%. At 4.8 to 8.0 ms a MOS device and period the bench is 3 to 5 times over the 1.6 ms budget. Per device of every kind it is 1.5 to 2.4 ms, at or over it.
