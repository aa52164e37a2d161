Trim
====

Each of the two integrators whose integrating capacitor moves the edge most has a binary-weighted 4-bit bank of cap_cmim in parallel with that capacitor. One static code ``trim[3:0]`` drives both banks. A set bit ties its bank capacitor's bottom plate to the OTA output, so the bit adds to the integrating capacitor. A clear bit ties the plate to vcm, so the capacitor hangs from the virtual ground and no plate floats. The main integrating capacitor gives up 8 LSB, so at code 8 the integrator holds its untrimmed value and the filter is the untrimmed design. Code 0 takes 8 LSB away and raises the edge, and code 15 adds 7 LSB and lowers it. Note that the edge falls as the code rises.

The sizing stage of ``goplas design`` (``goplas.sizing``) ranks the integrators, sizes both banks and writes them into ``sizing.trim`` and the trim entries of ``sizing.arrays``, with the trim table that the calibration routine reads. Unless a line says otherwise, the figures below come from ``.venv/bin/python -m goplas.cli design designs/lpf5.toml`` at commit 6b2994f.

Sensitivity ranking
-------------------

The z-domain stage gives the edge's sensitivity to each integrating capacitor, d ln(edge)/d ln(C\ :sub:`I`), from the exact z-domain model (``zdomain.sensitivities``). The stage ranks the integrators by its magnitude and trims the two highest.

.. list-table::
   :header-rows: 1

   * - integrator
     - state
     - sensitivity
     - rank
   * - 1
     - I1
     - +0.062
     - 4
   * - 2
     - V2
     - −0.300
     - 2 (trimmed)
   * - 3
     - I3
     - −0.524
     - 1 (trimmed)
   * - 4
     - V4
     - −0.300
     - 3
   * - 5
     - Vout
     - +0.062
     - 5

Integrators 2 and 4 are mirror elements of a symmetric ladder, and their sensitivities differ only by rounding (about 1e-11). Magnitudes within a relative 1e-6 of each other count as a tie, and a tie takes the lower number, so the banks go on integrators 3 and 2.

Bank sizes
----------

Both banks take the same share of their integrating capacitor as one LSB, so a code step scales both capacitors alike and moves the edge by about (0.524 + 0.300) times that share. The first share is the target step over that sum, where the target is the middle of the 0.43 to 0.5% window (design review R10). Each of two further passes sizes the banks, computes the trim table from the quantised z-domain and scales the share by the target over the table's mean step. The result is an LSB of 0.5621% of each integrating capacitor, which moves the edge 0.465% a code.

Every bit is drawn the way the branch capacitors are. A bit below one unit is one fractional cell of the unit's width, its length set from the kit's area-plus-perimeter model on the 5 nm grid (see the capacitor note). A larger bit is whole units plus at most one fractional cell. The main capacitor and every bit join the integrator scale search, so the stage moves an integrator's scale until every fraction is zero or drawable. With the bank in place, integrators 2 and 3 no longer need the larger scales that undrawable fractions forced on their single integrating capacitors before, which leaves them at 33.02 and 38.02 units at code 8 (36.09 and 41.47 without banks).

.. list-table::
   :header-rows: 1

   * - capacitor
     - integrator 3
     - integrator 2
   * - main integrating capacitor
     - 36 units and a 7055 nm cell, 28.944 pF
     - 31 units and a 12240 nm cell, 25.138 pF
   * - ct0 (1 LSB)
     - 4875 nm cell, 170.4 fF
     - 4225 nm cell, 147.9 fF
   * - ct1 (2 LSB)
     - 9800 nm cell, 340.7 fF
     - 8505 nm cell, 295.9 fF
   * - ct2 (4 LSB)
     - 19650 nm cell, 681.3 fF
     - 17060 nm cell, 591.8 fF
   * - ct3 (8 LSB)
     - 1 unit and a 16305 nm cell, 1362.8 fF
     - 1 unit and an 11120 nm cell, 1183.5 fF
   * - at code 8 (main and ct3)
     - 30.307 pF
     - 26.321 pF

Values are at typ and for one half; each array holds both halves. Every bit is within half a grid step of its binary weight of the exact LSB (0.2137 units in integrator 3, 0.1856 in integrator 2).

Each bank is four more capacitors in its integrator's array, in ``sizing.arrays`` after the branches, with its top plate on the virtual ground and its bottom plate on ``t0`` to ``t3``:

.. code-block:: json

   {"name": "ct3", "role": "trim", "top": "vg", "bottom": "t3", "bit": 3, "units": 1, "fraction_l_nm": 16305}

The unit count holds the banks. The whole filter now takes 543 sites (300 units, 42 fractional cells and an estimated 201 dummies) against the limit of 600, down from 566 without banks, because integrators 2 and 3 are smaller. The smaller branches raise the kT/C noise at slow_hot from 48.7 to 49.8 µVrms, within its 52 µV share, and the 3 sigma of the untrimmed edge from capacitor mismatch is 0.047%.

Trim table
----------

The table holds the edge (the z-domain target loss below DC), the loss at 2 kHz below DC and the DC gain at every code, each from the z-domain of the network with the quantised capacitors and both banks at that code (``sizing.trim.table``).

.. list-table::
   :header-rows: 1

   * - code
     - edge (Hz)
     - loss at 2 kHz (dB)
     - DC gain (dB)
   * - 0
     - 1038.10
     - 29.075
     - −6.020
   * - 1
     - 1033.22
     - 29.204
     - −6.020
   * - 2
     - 1028.38
     - 29.332
     - −6.020
   * - 3
     - 1023.57
     - 29.459
     - −6.020
   * - 4
     - 1018.80
     - 29.585
     - −6.020
   * - 5
     - 1014.05
     - 29.710
     - −6.020
   * - 6
     - 1009.34
     - 29.834
     - −6.020
   * - 7
     - 1004.66
     - 29.957
     - −6.020
   * - 8
     - 1000.01
     - 30.079
     - −6.020
   * - 9
     - 995.39
     - 30.200
     - −6.020
   * - 10
     - 990.81
     - 30.321
     - −6.020
   * - 11
     - 986.25
     - 30.440
     - −6.020
   * - 12
     - 981.72
     - 30.559
     - −6.020
   * - 13
     - 977.23
     - 30.676
     - −6.020
   * - 14
     - 972.76
     - 30.793
     - −6.020
   * - 15
     - 968.32
     - 30.909
     - −6.020

A code step moves the edge by 0.459% to 0.472%, as a fraction of the lower edge of the step. The range is +3.81% at code 0 and −3.17% at code 15, against code 8. Code 8 gives 1000.01 Hz, and the same filter sized without banks gives 999.97 Hz, a difference of 1% of a code step. Note that codes below 8 bring the loss at 2 kHz under 30 dB, because they raise the edge. A chip whose untrimmed edge is low gets one of those codes, which moves its 2 kHz loss back towards the untrimmed design's.

``goplas check`` judges the table again from its edges and holds every flag that the stage wrote:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - lpf5
   * - ``trim.least_step``
     - at least 0.43%
     - 0.459%
   * - ``trim.greatest_step``
     - at most 0.5%
     - 0.472%
   * - ``trim.range_low``, code 0 against code 8
     - at least +3%
     - +3.81%
   * - ``trim.range_high``, code 15 against code 8
     - at most −3%
     - −3.17%
   * - ``trim.rising_steps``, steps that do not lower the edge
     - 0
     - 0

It also refuses a record whose banks are not on the two integrators that the record's sensitivities rank highest, whose banks and arrays disagree, or whose table is missing a code or holds a figure that is not a number.

The network at a code
---------------------

``goplas.record_network.network_at_code(record, code)`` builds the network of the record's quantised capacitors with both banks at a code, and refuses a code outside 0 to 15. It takes other capacitor values in the form of ``capacitor_values(record, corner)`` for a perturbed design. A set bit is in parallel with the integrating capacitor, and a clear bit runs from the virtual ground to vcm, which an OTA of finite gain sees.

Loads of the OTAs
-----------------

The OTA stage sizes every integrator for the loads at code 0, where every bit hangs from the virtual ground and the integrating capacitor is least. That gives the least feedback factor and the largest step of any code, because the bank is much smaller than the integrating capacitor. The OTA sizes did not move, and its worst settling is still on integrators 1 and 5. The loads from the extracted arrays (``goplas.benches.ota_loads``) and the extracted network (``goplas.extracted_network``) take the banks at code 8. The settling bench does not drive the trim plates yet, so it refuses a worst integrator that has a bank. For lpf5 the worst integrator is 5 at tt and slow_hot and 1 at fast_cold.

Calibration routine
-------------------

The tones bench runs the filter at code 8 and reads its gain at the tones of its 500 Hz grid (500, 1000, 1500 and 2000 Hz). ``goplas.calibration.calibrate(record, tones, reference_gain)`` turns these gains into a trim code. The bench calls this function as it stands, so the arithmetic that the tests hold is the one the bench runs. The routine reads from the design record the order and passband loss of the approximation (5 and 3.01 dB for lpf5), the target edge ω\ :sub:`PB`/2π and the trim table.

The edge is estimated with the Butterworth fit of the z-domain note (Edge estimate and trim code) at the filter's own order and passband loss. Each tone's loss below the reference gain gives an edge, and the logarithms of these edges are averaged with weights that favour the tones near the edge loss. The table's edges are then divided by the edge at code 8, and the measured edge times each of these ratios predicts the filter's edge at that code. The routine takes the code whose predicted edge is nearest the target on a logarithmic scale, so it can't leave 0 to 15, and it marks the choice as clamped when the target lies beyond the end code. For example, a filter that reads 990.5 Hz at code 8 needs 0.96% more edge, and code 6 (+0.93% in the trim table) is the nearest.

The bench's window holds no tone below 500 Hz, so the bench reads its losses against the record's DC gain at code 8 (``dc_gain_db`` of the table). Note that an error in the filter's passband gain goes straight into the estimate. On the record's network at code 8, a reference 0.1 dB high or low moves the estimate by 0.4 to 0.5% the other way, about one LSB (``tests/test_calibration.py::test_a_tenth_of_a_db_of_reference_is_about_one_lsb``).

An edge far from the grid, as under the hz_for_rad fault, leaves no pair of tones around the edge loss. The estimate is then still finite, ``bracketed`` is false and the code is clamped (design review R5). The hz_for_rad design's own record reads 159 Hz at code 8 and gets code 0, and a filter with its edge at 1.6 kHz gets code 15.

.. list-table::
   :header-rows: 1

   * - input
     - refused (``CalibrationError``) when
   * - tone gains
     - none are given, an item is not a (frequency, gain) pair, a frequency repeats, or a gain is zero, negative, infinite, NaN, complex or not a number
   * - reference gain
     - missing, zero, negative, infinite or not a number
   * - code of the measurement
     - not a whole number from 0 to 15
   * - approximation
     - the response is not Butterworth, the order is not a positive whole number, or A\ :sub:`PB` or ω\ :sub:`PB` is not a positive number
   * - trim table
     - other than 16 rows numbered 0 to 15, a row without a positive edge or a numeric DC gain, an edge that does not move the same way at every step, or ``codes`` and ``nominal_code`` other than 16 and 8

Calibration on the z-domain model
---------------------------------

Each perturbed design below is built with ``network_at_code`` from the record's quantised capacitors and both banks. Its z-domain gains at the four tones at code 8 go through the routine, and the edge at the chosen code is then found from the charge equations directly. The routine must bring that edge within half an LSB of 1 kHz, which is 0.23% with the record's mean step of 0.465%.

.. list-table::
   :header-rows: 1

   * - perturbation
     - DC gain (dB)
     - edge at code 8 (Hz)
     - estimate (Hz)
     - code
     - edge at the code (Hz)
     - off target (LSB)
   * - every capacitor of integrator 3 at +2%
     - −6.020
     - 1000.01
     - 1000.06
     - 8
     - 1000.01
     - +0.00
   * - integrating capacitor of integrator 3 (main and bank) at +2%
     - −6.020
     - 989.64
     - 990.49
     - 6
     - 998.93
     - −0.23
   * - every capacitor at bcs
     - −6.017
     - 1000.05
     - 1000.20
     - 8
     - 1000.05
     - +0.01
   * - every capacitor at wcs
     - −6.022
     - 999.98
     - 999.94
     - 8
     - 999.98
     - −0.00
   * - one unit dropped from integrator 3's branch from V2 (p half)
     - −8.585
     - 903.75
     - 736.47
     - 0, clamped
     - 941.98
     - −12.48

Figures from ``.venv/bin/python -m goplas.calibration_comparison build/lpf5/design.json`` at commit 681dc55.

Every capacitor of integrator 3 at +2% keeps that integrator's ratios, so its edge does not move and code 8 stays. We therefore added the integrating capacitor of integrator 3 at +2% as the case that moves the code. Its estimate reads 0.09% above the true edge, because a change in one integrator bends the response away from the Butterworth shape, and the trimmed edge still lands 0.23 LSB below 1 kHz. The capacitor corners move the edge by less than 0.05 Hz, because cornerCAP scales the area term of every cell alike and the ratios move only through the fixed perimeter term of the fractional cells.

The dropped unit is a miss. One unit of the 1.67-unit branch lowers the edge by 9.6%, which is two and a half times the 3.81% that code 0 can raise it, so the routine clamps at code 0 and the edge stays at 942.0 Hz. Its estimate is far low as well, because the fault also lowers the DC gain by 2.6 dB and the bench reads against the record's. The dropped_unit fault must fail the edge_untrimmed row in any case. ``test_z_domain_path_trims_the_dropped_unit_onto_the_edge`` stays as a strict expected failure with this reason.

Calibration with ngspice
------------------------

The second path runs one perturbed network with its banks at code 8 in ngspice, with ideal switches (``sw``, 1 kΩ on) and VCVS amplifiers of gain 10\ :sup:`6` (``goplas.ideal_switch``). The four tones of 1 V each run together from rest for 800 clock periods, which is 15 time constants of the slowest pole pair, and the differential output is then sampled once a period at the end of φ2 over a coherent window of 200 periods (2 ms). The routine's code from these gains must equal the one from the z-domain gains of the same network, with the z-domain's ideal amplifiers. The test runs the case that moves the code, and the dropped unit was run the same way once.

.. list-table::
   :header-rows: 1

   * - network
     - ngspice estimate (Hz)
     - ngspice code
     - z-domain estimate (Hz)
     - z-domain code
   * - integrating capacitor of integrator 3 at +2%
     - 990.493
     - 6
     - 990.494
     - 6
   * - one unit dropped from integrator 3's branch from V2
     - 736.490
     - 0
     - 736.474
     - 0

Figures from ``.venv/bin/python -m goplas.calibration_comparison build/lpf5/design.json --ngspice "integrating capacitor of integrator 3 at +2%" --ngspice "dropped unit"`` at commit 681dc55, with one ngspice thread. The command exits 1 and names the dropped unit as its miss.
