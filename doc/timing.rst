Simulation and CI time
======================

The plan's CI budget (design review finding R1) rests on the ngspice cost of one clock period of the extracted filter, which was estimated from a spike at about 1.5 ms a device and clock period and is budgeted at 0.25 s a period for the whole filter. This note is its first calibration on a layout of our own, the extracted OTA.

OTA bench on the extracted netlist
----------------------------------

The ``ota`` bench includes a transient of the OTA with its switched-capacitor CMFB running, 30 clock periods of 10 µs at 5 pF per output, printed every 20 ns. The extracted netlist has 41 MOS instances (Magic extracts one per finger, from 26 schematic devices) and 4 cap_cmim. The times are ngspice's own "Transient analysis time" from the logs of ``signoff run signoff/lpf5.toml`` under ``make test``, one ngspice thread a run, with the three corners running at once.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - transient time (s)
     - time points
     - ms per extracted MOS and period
     - ms per schematic device and period
     - ms per time point
   * - 8 cores, commit eea230c
     - tt
     - 7.65
     - 16 362
     - 6.2
     - 9.8
     - 0.47
   * - 8 cores, commit eea230c
     - slow_hot
     - 7.28
     - 16 305
     - 5.9
     - 9.3
     - 0.45
   * - 8 cores, commit eea230c
     - fast_cold
     - 8.39
     - 16 339
     - 6.8
     - 10.8
     - 0.51
   * - 2 cores (taskset), commit c356532
     - tt
     - 7.35
     - 16 362
     - 6.0
     - 9.4
     - 0.45

The print step of 20 ns also caps the time step, so this deck takes about 545 time points a period, and the cost a period follows the number of points. We reran the tt deck of the 8-core run with only the print step changed (``ngspice -b`` on a copy of the deck, same machine, one thread):

.. list-table::
   :header-rows: 1

   * - print step
     - transient time (s)
     - time points
     - points a period
     - ms per extracted MOS and period
   * - 20 ns
     - 8.72
     - 16 362
     - 545
     - 7.1
   * - 200 ns
     - 2.91
     - 3 405
     - 114
     - 2.4
   * - 1 µs
     - 1.93
     - 2 411
     - 80
     - 1.6

At 80 points a period the cost is 1.6 ms a device and period, which agrees with the spike. Scaled to 250 devices that is 0.39 s a period, above the 0.25 s budget, and at the 20 ns step of this bench it would be 1.5 s. So the filter benches must not cap the step below what the clock edges need. The budget needs the breakpoint-driven steps and the device sharing that R1 lists, and the cost a period still has to be measured on the first extracted integrator slice.

CI stages
---------

Times printed by ``.ci/run`` on a clean clone with an empty HOME. The 8-core run was at commit eea230c and the 2-core run, under ``taskset -c 0,1``, at commit c356532 (which adds only the ``-v`` flag of the sign-off run).

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores (s)
     - 2 cores (s)
   * - apt and home
     - 0
     - 0
   * - virtual environment and packages
     - 34
     - 30
   * - make all (design record, netlists, layouts)
     - 3
     - 2
   * - pytest
     - 36
     - 29
   * - signoff run
     - 11
     - 26
   * - pending list
     - 0
     - 0
   * - total
     - 84
     - 87

With the five integrator arrays, the sized OTA and its bench at the real loads, ``.ci/run`` on a clean clone at commit 6874a1a printed the times below, on 8 cores and under ``taskset -c 0,1``. The set-up of the virtual environment now runs inside ``make``.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores (s)
     - 2 cores (s)
   * - make (virtual environment, design record, netlists, layouts)
     - 38
     - 38
   * - pytest
     - 130
     - 119
   * - extracted (signoff extract and the tests on the extracted arrays and OTA)
     - 57
     - 64
   * - goplas check
     - 1
     - 1
   * - signoff run
     - 98
     - 189
   * - total
     - 324
     - 411

With the bias generator, the settling bench and its half_tail fault, the trim banks in the arrays of integrators 2 and 3, and lpf5_trim, ``.ci/run`` on a clean clone at commit a14639a printed the times below, on 8 cores and under ``taskset -c 0,1``. Both runs were green.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores (s)
     - 2 cores (s)
   * - make (virtual environment, design record, netlists, layouts)
     - 39
     - 45
   * - pytest
     - 219
     - 227
   * - extracted (signoff extract and the tests on the extracted arrays, OTA and bias generator)
     - 122
     - 115
   * - goplas check and goplas devices
     - 3
     - 3
   * - signoff run (its spec stage 158 and 288 s, its faults stage 29 and 46 s)
     - 187
     - 334
   * - total
     - 575
     - 724

The whole run is still inside the 45 and 60 minute budgets, because the filter benches do not exist yet. The figure that matters for the budget is the one above, ngspice time a device and period, because the filter benches will dominate.

Device count
------------

The plan keeps ngspice's cost in device-periods, so the filter's MOS count is a budget of its own, 250 devices (design review finding R17). ``goplas devices build/lpf5/design.json build/spice`` counts the MOS instances in the schematic netlist of every cell, expanding our own subcircuits and counting ``m`` of kit devices (it refuses ``m`` on an instance of our own subcircuit, which ngspice can drop), and estimates the filter's total from the record. ``make check`` prints it in CI. At commit 9ab8193 it printed:

.. list-table::
   :header-rows: 1

   * - part
     - MOS
     - counted from
   * - OTAs with their common-mode loops
     - 140
     - 5 integrators times the 28 MOS of the ota netlist
   * - integrator switches
     - 98
     - the switch stage's devices in the record, both sides
   * - bias generator
     - 15
     - the lpf5_bias netlist
   * - trim switches and inverters
     - 64
     - 2 trimmed integrators times the 32 MOS of the lpf5_trim netlist
   * - clock generator
     - 30
     - not drawn yet, the plan's minimal count
   * - total
     - 347
     -

The estimate is 97 devices over the budget. The common-mode loops alone hold 50 of them (ten switches in each OTA), and no switch is shared between integrators yet. The trim cells take 8 more than the plan's minimum, because each holds its own four inverters. At 1.6 ms a device and period, 347 devices cost 0.56 s a period against the 0.25 s budget. The miss is written on the pending list, in the row of the filter's schematics, until the count or the cost a period closes.

Settling bench
--------------

The settling bench is the first bench of an OTA, its bias generator and its switches after extraction, so it gives the cost a period closer to the filter's than the OTA bench does. Its deck holds 218 MOS instances for integrator 5 (134 in the extracted OTA, 44 in the extracted bias generator and 40 switches) and 224 for integrator 1, with about 470 to 490 capacitors and 22 resistors. The time step is capped at 125 ns, 80 points a clock period. The figures are ngspice's own transient time at one thread from ``signoff sim signoff/lpf5.toml settling --corner <corner>`` at commit 93ffd60, over 9.98 clock periods (the settling note has the full table).

.. list-table::
   :header-rows: 1

   * - corner
     - transient time (s)
     - points a period
     - ms per MOS and period
     - ms per device of every kind and period
   * - tt
     - 11.77
     - 354
     - 5.4
     - 1.7
   * - slow_hot
     - 10.54
     - 334
     - 4.8
     - 1.5
   * - fast_cold
     - 17.83
     - 378
     - 8.0
     - 2.4

At 4.8 to 8.0 ms a MOS device and period the bench is 3 to 5 times over the 1.6 ms of the budget. The step cap is not what sets the cost. ngspice takes 330 to 380 points a period, four to five times the 80 of the cap, because eight clock edges a period and the switches' charge steps need short steps. The OTA bench took 80 points a period only with its print step at 1 µs. So the filter benches need fewer edges a period (shared phases and breakpoints) as much as fewer devices, and the budget is not closed.
