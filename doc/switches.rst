Switches
========

Every switch of lpf5 is sized by the switch stage (``goplas.switches``), which ``goplas design`` runs after the capacitor sizing and stores under ``switches`` in the design record. A switch is a transmission gate where it ties a plate to a signal and a single NMOS where it ties a plate to vcm, to the virtual ground or to a bias below vcm. Each width is the least on the 5 nm grid that keeps R_on·C within 1/20 of the phase time at slow_hot, and the switches that open onto a virtual ground are then held to 0.1% of a full-scale step of injected charge.

Unless a line says otherwise, the figures on this page come from ``.venv/bin/python -m goplas.cli design designs/lpf5.toml`` at commit 66b7852 and are read from ``build/lpf5/design.json``.

Switches of the filter
----------------------

Each branch capacitor of an integrator has its own pair of switches on its input-side plate ``a<m>``. The virtual-ground-side plates of one half share the node ``sh`` and one pair of switches, as in the reference text's Fig. 8.5-15. The input-side switches open on the delayed phases (bottom-plate sampling), so the charge they inject when they open finds ``sh`` already floating and never reaches the virtual ground.

.. list-table::
   :header-rows: 1

   * - switch
     - ties
     - closed on
     - type
     - capacitance for R_on·C
   * - ``i<k>.a<m>.source``
     - ``a<m>`` to the branch source
     - sampling phase, delayed
     - transmission gate
     - the branch capacitor
   * - ``i<k>.a<m>.vcm``
     - ``a<m>`` to vcm
     - the other phase, delayed
     - NMOS
     - the branch capacitor
   * - ``i<k>.sh.vg``
     - ``sh`` to the virtual ground
     - transfer phase
     - NMOS
     - every branch capacitor of the half
   * - ``i<k>.sh.vcm``
     - ``sh`` to vcm
     - hold phase
     - NMOS
     - every branch capacitor of the half

The common-mode loop of each OTA (see the OTA note, Common-mode loop) has four switches a half. Their capacitance is the refresh capacitor, which the stage reads from the OTA schematic (CR1, 18 × 18 µm, 0.537 pF at wcs).

.. list-table::
   :header-rows: 1

   * - switch
     - ties
     - closed on
     - type
   * - ``cm.cr_tp.vcm``
     - refresh top plate to vcm
     - phi1
     - NMOS
   * - ``cm.cr_bp.vbn``
     - refresh bottom plate to ``vbn``
     - phi1
     - NMOS
   * - ``cm.cr_tp.outp``
     - refresh top plate to the output
     - phi2
     - transmission gate
   * - ``cm.cr_bp.cmfb``
     - refresh bottom plate to ``cmfb``
     - phi2
     - NMOS

The first-cut OTA cell still has an NMOS switch to the output in this place (design review R12). The new OTA's ports carry phi1b and phi2b for the transmission gates. In all the switches take 148 MOS devices: 98 in the five integrators (13 transmission gates and 23 NMOS a half) and 50 in the five common-mode loops.

On-resistance
-------------

R_on comes from an ngspice DC sweep of the switch at slow_hot (ss, 125 °C) with the gates at 3.3 V and 0 V, the NMOS body on vss and the PMOS body on vdd. The input runs from 0.6 V to 2.7 V in 10 mV steps with 1 mV across the switch, and R_on is 1 mV over the current. The record keeps each sweep under ``switches.sweeps``. A transmission gate has equal NMOS and PMOS widths and is judged over the whole range. An NMOS sees only vcm or a bias below it, so it is judged from 0.6 V to vcm (1.65 V), and its worst value is at vcm.

.. list-table::
   :header-rows: 1

   * - input (V)
     - 0.6
     - 1.0
     - 1.3
     - 1.65
     - 2.0
     - 2.32
     - 2.7
   * - NMOS 0.15/0.45 µm (kΩ)
     - 10.7
     - 13.7
     - 17.6
     - 27.5
     - 66.2
     - 1775
     - 2.2·10\ :sup:`7`
   * - transmission gate (kΩ)
     - 10.7
     - 13.7
     - 17.3
     - 23.7
     - 37.3
     - 58.5
     - 46.7

The NMOS column shows why a signal must not pass through a single NMOS. Above 2 V its resistance grows by orders of magnitude, and at 2.7 V the switch is off.

The phase time is the shortest phase, 40% of the 10 µs period less the largest non-overlap gap of 200 ns, which is 3.8 µs. We hold the switches to the OTA's settling window of 3.5 µs instead, because it is the shorter of the two and the OTA settles in the same window. The limit is then 3.5 µs/20 = 175 ns. The capacitance is taken at wcs, the largest of the capacitor corners, so R_on at slow_hot and C at wcs together give a bound that no single corner exceeds.

Chosen sizes
------------

The least width meets the R_on·C limit everywhere, so every switch is drawn at the kit's least active width (Act.a, 0.15 µm) and the shortest gates (Gat.a3, 0.45 µm NMOS, and Gat.a4, 0.40 µm PMOS). A wider switch would only add injected charge.

.. list-table::
   :header-rows: 1

   * - type
     - W/L (µm)
     - worst R_on at slow_hot
   * - NMOS
     - 0.15/0.45
     - 27.5 kΩ at 1.65 V
   * - transmission gate
     - NMOS 0.15/0.45, PMOS 0.15/0.40
     - 58.5 kΩ at 2.32 V

.. list-table::
   :header-rows: 1

   * - integrator
     - largest R_on·C of a transmission gate
     - largest R_on·C of an NMOS
   * - 1
     - 94.8 ns (``a4``, 1.621 pF)
     - 124.2 ns (``sh``, 4.519 pF)
   * - 2
     - 84.7 ns (``a1``, 1.448 pF)
     - 66.1 ns (``sh``, 2.406 pF)
   * - 3
     - 85.5 ns (``a1``, 1.463 pF)
     - 66.5 ns (``sh``, 2.419 pF)
   * - 4
     - 65.7 ns (``a1``, 1.124 pF)
     - 55.0 ns (``sh``, 2.001 pF)
   * - 5
     - 110.2 ns (``a1``, 1.884 pF)
     - 100.0 ns (``sh``, 3.637 pF)
   * - common-mode loop
     - 31.4 ns (0.537 pF)
     - 14.8 ns (0.537 pF)

The stage searches upward from the least width when a switch misses. It widens the switch in proportion to its excess and then steps back down the grid while the next narrower width still passes, so the chosen width is the least one that meets the limit at its own simulated R_on. With ``period = 2e-6`` in a copy of lpf5.toml, the fast-clock case of the sizing tests, the 500 kHz clock leaves a 0.6 µs phase and a 30 ns limit, and there the common-mode loop's transmission gate grows to 0.16 µm (29.7 ns).

Charge injection
----------------

When a switch opens, half its channel charge and the charge of its overlap capacitance go to each side. We take

.. math::

   q = \tfrac{1}{2} (C_{gg} - C_{gso} - C_{gdo}) (V_{GS} - V_{th}) + C_{gdo} \, \Delta V ,

where C\ :sub:`gg` less the two overlaps stands for W L C\ :sub:`ox`, V\ :sub:`GS` is 3.3 V − vcm = 1.65 V, and ΔV is the whole gate swing of 3.3 V. C\ :sub:`gg`, C\ :sub:`gso`, C\ :sub:`gdo` and V\ :sub:`th` (``cgg``, ``cgsol``, ``cgdol`` and ``vth`` of the PSP model) come from an ngspice operating point of the NMOS at vcm with its gate high, at each locked corner.

.. list-table::
   :header-rows: 1

   * - corner
     - C\ :sub:`gg` (fF)
     - C\ :sub:`gdo` (fF)
     - V\ :sub:`th` (V)
     - channel (fC)
     - overlap (fC)
     - q (fC)
   * - tt, 27 °C
     - 0.199
     - 0.0568
     - 0.950
     - 0.0599
     - 0.187
     - 0.217
   * - slow_hot, ss, 125 °C
     - 0.188
     - 0.0551
     - 0.949
     - 0.0544
     - 0.182
     - 0.209
   * - fast_cold, ff, −40 °C
     - 0.210
     - 0.0584
     - 0.912
     - 0.0691
     - 0.193
     - 0.227

Only the two switches on ``sh`` put charge into the virtual ground. The one to the virtual ground leaves q there directly. The one to vcm leaves q on ``sh`` while ``sh`` floats, and that charge reaches the integrating capacitor at the next transfer.

We read a full-scale input as 2 Vpp differential at the filter input, 0.5 V peak on each side. Dynamic-range scaling makes every integrator output peak at the output's peak gain of −6 dB, so each output swings 1 Vpp differential, 0.25 V peak a side. A full-scale step of an integrator is the change of one output side in one transfer when its largest branch samples its source's peak, (C\ :sub:`branch`/C\ :sub:`int`)·V\ :sub:`peak`. The limit is 0.1% of that step, or 0.1% of C\ :sub:`branch`·V\ :sub:`peak` in charge. Each corner is judged with its own capacitor corner (typ, bcs, wcs), and the record holds the worst.

.. list-table::
   :header-rows: 1

   * - integrator
     - largest branch
     - full-scale step
     - limit at slow_hot (fC)
     - q at slow_hot (fC)
     - share of the step
   * - 1
     - ``c1`` from vin
     - 26.2 mV
     - 0.404
     - 0.209
     - 0.052%
   * - 2
     - ``c1`` from int1
     - 11.4 mV
     - 0.297
     - 0.209
     - 0.071%
   * - 3
     - ``c1`` from int2
     - 10.1 mV
     - 0.300
     - 0.209
     - 0.070%
   * - 4
     - ``c1`` from int3
     - 11.6 mV
     - 0.230
     - 0.209
     - 0.091%
   * - 5
     - ``c1`` from int4
     - 27.3 mV
     - 0.386
     - 0.209
     - 0.054%

slow_hot is the worst corner of every integrator, because its bcs capacitors make the smallest step. Integrator 4 is closest to the limit at 0.091%.

Note that the rule judges each switch on its own. The two switches of one ``sh`` node together leave 2q in every transfer, 0.18% of integrator 4's full-scale step. Both halves receive the same charge, so it appears at the outputs as common mode, which the OTA's common-mode loop removes, and only the mismatch between the halves reaches the differential signal. Bottom-plate sampling keeps the charge independent of the signal, so what remains is an offset rather than distortion.

Injection against ngspice
-------------------------

The formula is compared once with a transient of integrator 3's ``sh`` to virtual-ground switch at slow_hot. The branch capacitors of one half (1.198 pF and 0.783 pF at bcs) sit between ``sh`` and vcm, the integrating capacitor (29.77 pF at bcs) closes an ideal amplifier of gain 10\ :sup:`4`, and the gate falls from 3.3 V to 0 V in 10 ns. The output step is read 10 ns before the edge and 190 ns after it.

.. list-table::
   :header-rows: 1

   * - output step
     - value
   * - ngspice
     - 7.757 µV
   * - formula, q/C\ :sub:`int`
     - 7.027 µV
   * - ratio
     - 1.104

The output rises, because the NMOS channel gives up electrons. The stage records the run under ``switches.injection_comparison``, and its row passes for a ratio within 1 ± 0.3. A formula off by a factor of 2 gives a ratio of 0.55 or 2.2 and fails, and ``tests/test_switches.py`` plants both factors. The formula reads about 10% below the simulation.

Checks
------

``goplas check`` judges every row again from the record's figures. It recomputes each switch's capacitance from the sized capacitors, the R_on·C limit from the clock period and the injection limit from the full-scale charges, and it refuses a record whose figures or flags disagree.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - key
   * - ``switches.<switch>.rc_s``
     - at most ``switches.clock.limit_s``, 175 ns at a 10 µs period
     - ``clock.period``
   * - ``switches.i<k>.sh.vg.injection_c``, ``switches.i<k>.sh.vcm.injection_c``
     - at most 0.1% of the full-scale charge at the worst corner
     - ``targets.noise``
   * - ``switches.injection_comparison.ratio``
     - 0.7 to 1.3
     - ``targets.noise``

The lpf5 record passes all 51 switch rows.

Trim switches
-------------

The switch stage also sizes the switches of the trim banks, under ``switches.trim``, by the same R_on·C rule. They sit in a cell of their own, ``lpf5_trim``, and add 16 rows to ``goplas check``. The trim switch note has their circuit, sizes and results.
