z-domain analysis
=================

The z-domain analysis is the tool's independent path. It runs after step 2 and before step 3 (sizing), and it solves the switched-capacitor network itself, not the integrator equations of step 2. It builds the fully differential network of the record's integrators (two integrating capacitors per amplifier, and two stray-insensitive branches of four switches for each branch in the record) and writes the charge equations of both clock phases. In each phase the nodes joined by closed switches form a group. A group that holds ground, an input node or an amplifier output takes its voltage from that driver. Every other group keeps, at the end of the phase, the charge its capacitor plates held at the end of the phase before. Amplifiers are voltage-controlled sources of gain A, infinite unless the netlist gives one, and a fully differential amplifier holds its output common mode at 0. With x\ :sub:`1` and x\ :sub:`2` the group voltages at the end of φ1 and φ2 of one period, the two phases read

   M\ :sub:`1` x\ :sub:`1` = z\ :sup:`−1` N\ :sub:`1` x\ :sub:`2` + b\ :sub:`1`,   M\ :sub:`2` x\ :sub:`2` = N\ :sub:`2` x\ :sub:`1` + b\ :sub:`2`

and we solve them as one complex linear system at each frequency. The input is exp(jωt), read where each phase's switches open, and the output is read at the end of the phase after the output integrator's transfer. Strays are only more capacitors in the same equations, so stray sensitivity comes out of the solution. A stray at a plate of a stray-insensitive branch drops out, and one at the switched node of the parallel integrator of the filter reference text, Fig. 8.5-10a, adds to C\ :sub:`1`.

From the response the stage takes the DC gain with its sign, the edge, the half-power edge, and the loss at 2 kHz and at ω_SB. The edge is the highest frequency where the loss below DC rises through A_PB, found on a grid to fs/2 and refined with Brent's method. The sensitivity of the edge to each integrating capacitor, d ln(edge)/d ln(C\ :sub:`int`), is a central difference of ±0.01% on the capacitors from that amplifier's inputs to its outputs. For noise we place a sample in series with each capacitor, and one at each amplifier's + input, held through one phase of every period. The charge a series sample leaves on the plates also drives the next phase. The record keeps the magnitude of each transfer at DC and its rms from DC to the edge. The kT/C figure built on them belongs to the noise work and is not computed here.

Coefficient correction
----------------------

The integrator coefficients are corrected by one common factor on every integrating capacitor, which divides every ratio by that factor. This is not a frequency-warping correction. A secant on ln(edge) against ln(factor) runs until the edge is within 10\ :sup:`−7` of the target, well inside the 0.05% that the record must meet. The target is A_PB of loss at ω_PB, so a 1 dB specification is trimmed to 1 dB at 1 kHz and its half-power edge lands near 1145 Hz (review case S1). A correction of more than 5% either way (a factor outside 1/1.05 to 1.05) is not applied, because a factor that large means the clock is too slow for the edge or the mapping is wrong. The stage then keeps the mapping as it is and records the miss described below. The hz_for_rad fault needs 0.159 and stays at 159 Hz.

Misses and goplas check
-----------------------

The order is chosen from the analog response, so the sampled response can miss the specification that the analog one meets. The stage therefore holds its own figures to the specification and writes each check into ``checks`` of the ``zdomain`` object, with the figure, its limits, the key to change and a pass flag.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - key
   * - ``atten_stopband_db``, loss below DC at ω_SB
     - at least A_Ω
     - ``clock.period``
   * - ``edge_hz``, after correction
     - ω_PB/2π within 0.05%
     - ``clock.period``
   * - ``correction.needed_factor``
     - 1/1.05 to 1.05
     - ``clock.period``

Every miss names ``clock.period``, because a faster clock brings the sampled response nearer the analog one and needs a smaller correction. The 10-times clock check of step 2 accepts clocks that need more than the correction limit, and such a clock is reported here as a clock miss. ``goplas design`` prints each miss with its figure, limit and key, and still writes the whole record and exits 0, so that a planted tool fault builds a filter that the benches can fail. The gate is ``goplas check RECORD``. It reads the record, judges the three figures again against the record's own specification, and exits non-zero on any miss with one line for each. It also fails when the record is missing, unreadable or not JSON, when a figure it judges is missing or not a number, when the loss was taken at another frequency than ω_SB, and when a pass flag disagrees with its figure.

The figures below come from ``.venv/bin/goplas design`` and ``.venv/bin/goplas check`` at commit 3a2c532, run on copies of ``designs/lpf5.toml`` with the keys changed as given. lpf5 at a 10 kHz clock (``clock.period = 1e-4``, the lowest clock that the 10-times check accepts) needs a 4.74% correction, which is applied, and then reads 27.31 dB at 2 kHz against A_Ω of 30 dB. Both commands print this line for it.

.. code-block:: text

   goplas: miss: zdomain.atten_stopband_db = 27.312 dB (z-domain loss at omega_sb, 2000 Hz), limit at least 30.000 dB; key clock.period

With ``approximation.a_pb_db = 0.1``, the stopband edge at 2.5 kHz and ``clock.period = 1/13700`` the filter is of order 6 with its half-power edge at 1368 Hz. The 13.7 kHz clock passes the 10-times check and needs a factor of 1.0988, so the correction is refused, the edge stays at 1113.7 Hz and the loss at 2.5 kHz is 26.05 dB. All three checks miss.

Netlists
--------

The analysis also reads a netlist in the form below, so that extracted capacitor values can replace the record's. Names and nodes are case-insensitive, node 0 (or gnd) is the signal ground, and values take the SPICE scale letters with an optional F. Lines starting with * are comments and lines starting with + continue the one above.

.. list-table::
   :header-rows: 1

   * - line
     - element
   * - ``C<name> n1 n2 value``
     - capacitor, value at or above 0
   * - ``S<name> n1 n2 phase=phi1``
     - ideal switch, closed in φ1 or φ2
   * - ``X<name> plus minus out ota_se [gain=A]``
     - single-ended amplifier
   * - ``X<name> plus minus outp outn ota_fd [gain=A]``
     - fully differential amplifier, output common mode at 0
   * - ``V<name> node 0 input=w``
     - node held at w times the filter input
   * - ``.output node [node] phase=phi1``
     - output (the difference of two nodes), read at the end of that phase

A capacitor with no value or a negative one, a switch with no phase, a missing ``.output``, an output node that connects to nothing, two drivers shorted in one phase and a node that never reaches a driven node all raise an error that names the line or node. ``tests/cases/zdomain_*.sp`` hold the single integrators of Figs. 8.5-10a, 8.5-11 and 8.5-12, a fully differential damped integrator with strays at every node, and the bad cases.

lpf5 results
------------

These figures come from ``.venv/bin/python -m goplas.zdomain designs/lpf5.toml --dropped-unit --ngspice`` at commit 4c3d088, with ideal amplifiers in the z-domain figures.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - edge (3.01 dB below DC) before correction
     - 1000.461 Hz
   * - correction factor on every integrating capacitor
     - 1.000461
   * - edge after correction
     - 1000.000 Hz
   * - loss at 2 kHz
     - 30.080 dB
   * - DC gain
     - −6.021 dB, sign +1
   * - sensitivities, integrators 1 to 5
     - +0.0618, −0.3003, −0.5239, −0.3003, +0.0618
   * - largest difference from the Butterworth magnitude up to 1 kHz
     - 0.0014 dB
   * - difference from the Butterworth loss at 2 kHz
     - −0.0275 dB

The sensitivities add up to −1.001. One factor on every integrating capacitor moves the edge almost exactly as its inverse, and the sum is the slope of that.

The corrected ratios C/C\ :sub:`int` are the scaled ratios of step 2 over 1.000461.

.. list-table::
   :header-rows: 1

   * - integrator
     - branches (source and ratio)
   * - 1
     - vin 0.05240, int1 0.05081 (delay-free), int1 0.05081 (delayed), int2 0.08616
   * - 2
     - int1 0.04578, int3 0.03029
   * - 3
     - int2 0.04024, int4 0.02630
   * - 4
     - int3 0.04634, int5 0.03612
   * - 5
     - int4 0.10920, int5 0.05081 (delay-free), int5 0.05081 (delayed)

Checks
------

The single integrators are checked against the filter reference text. The stray-insensitive inverting integrator with C\ :sub:`1`/C\ :sub:`2` = 0.1 gives 0.130656 at 112.5° at fs/8, which is Eq. 8.5-59 and Eq. 8.5-50 worked out in ``tests/test_zdomain.py``. Figs. 8.5-10a and 8.5-11 follow Eq. 8.5-47 with their signs, and a 0.5 pF stray at the switched node of Fig. 8.5-10a raises its coefficient from 0.1 to 0.15. On the record's network the charge solution matches the integrator model of step 2 to 10\ :sup:`−9`.

The second check is an ngspice transient of the same network with ideal switches (sw, 1 kΩ on) and E amplifiers of gain 10\ :sup:`6`, with the same gain in the z-domain model. Three tones of 1 V run together for 800 settling periods and a window of 400 periods, coherent with all three. The output is sampled 50 ns before the end of its phase once a period. The run takes a few seconds on one thread.

.. list-table::
   :header-rows: 1

   * - tone
     - z-domain
     - ngspice
     - difference
     - phase difference
   * - 500 Hz
     - −6.0239 dB
     - −6.0238 dB
     - 0.0000 dB
     - −0.0016°
   * - 1 kHz
     - −9.0310 dB
     - −9.0311 dB
     - −0.0001 dB
     - −0.0011°
   * - 2 kHz
     - −36.1004 dB
     - −36.1010 dB
     - −0.0006 dB
     - −0.0013°

The test allows 0.05 dB and 0.5°.

Dropped unit
------------

Review finding R4 asks for the z-domain clearance of a dropped unit first. With a quarter of one branch capacitor missing, the same command gives these edge shifts. The window of the edge_untrimmed row is 980 to 1020 Hz.

.. list-table::
   :header-rows: 1

   * - branch
     - edge shift
   * - input of integrator 1
     - +0.00%
   * - damping of integrators 1 and 5 (delay-free, delayed)
     - +1.39%, +1.49%
   * - int2 into 1, int1 into 2, int5 into 4, int4 into 5
     - −1.53%
   * - int3 into 2, int2 into 3, int4 into 3, int3 into 4
     - −6.98%

A unit dropped from integrator 3's input array leaves the window by about 5%, and one dropped from integrator 2's int1 branch does not leave it.

Edge estimate and trim code
---------------------------

``goplas.calibration`` holds the arithmetic the tones bench will use. The tones lie on a 500 Hz grid up to 2 kHz. Each tone's loss below the reference gain (the design's DC gain) gives an edge through the Butterworth shape of the filter's order. We average the logarithms of these edges, each weighted by the square of the loss slope at that tone and by a Gaussian of 6 dB around the edge loss. The estimate is finite whether or not two tones bracket the edge, and ``bracketed`` says which. A tone with less than 0.01 dB of loss is read as 0.01 dB and counts only when every tone is that close to the reference, so it then gives a lower bound on the edge. A gain that is zero, negative, infinite or NaN raises ``CalibrationError`` before any logarithm is taken. On the z-domain network the estimate is within a tenth of an LSB of the true edge for edges of 159 Hz, 1 kHz and 1.6 kHz.

The code is picked from a table of the edge at each of the 16 codes over the edge at code 8. The table comes from a uniform LSB or from the summed sensitivity and the trim step on every integrating capacitor. The chosen code is the one whose predicted edge is nearest the target, so it can't leave 0 to 15, and ``clamped`` marks a target beyond the end code. ``check_lsb`` refuses a table whose steps fall outside 0.43% to 0.5%. An edge of 159 Hz gives code 15 and one of 1.6 kHz gives code 0, both clamped. The design record's own table falls with the code instead, because each code step adds capacitance to the trimmed integrating capacitors, so a table may move either way as long as every step moves the same way. The routine that reads that table from the record is described in the trim note (Calibration routine).

Tool faults
-----------

``tests/faults`` holds two patches for ``patch -p1`` from the project root. ``tests/test_tool_faults.py`` copies goplas/, designs/, tests/cases and tests/fixtures to a temporary folder, applies each patch, and runs the design and z-domain stages there. The test fails if a patch does not apply.

.. list-table::
   :header-rows: 1

   * - patch
     - fault
     - what the test requires
   * - ``hz_for_rad.patch``
     - the ratios are denormalised with Ω\ :sub:`n`/2π in place of Ω\ :sub:`n`
     - edge within 1% of 159.2 Hz and no correction applied, outside 980 to 1020 Hz by more than the clean design's margin, and ``goplas design`` exits 0 while ``goplas check`` exits non-zero on the edge and correction misses
   * - ``swapped_signs.patch``
     - every input and coupling branch takes the sign of the other integrator kind
     - DC gain −0.5 (−6.02 dB, sign −1) outside the signed −6.02 ± 0.3 dB window by more than the clean margin, with the edge unchanged

Entry points
------------

.. list-table::
   :header-rows: 1

   * - function
     - use
   * - ``goplas.zdomain.zdomain_stage(record, spec)``
     - returns the corrected ``integrators`` object and the ``zdomain`` object, after the integrator stage
   * - ``goplas.charge_equations.Analysis(network, clock_period)``
     - charge equations of a network, with ``response`` and ``noise_transfers``
   * - ``goplas.record_network.network_from_integrators(integrators, ratio_key)``
     - fully differential network of the record's integrators
   * - ``goplas.netlist_reader.read_netlist(path)``, ``write_netlist(network)``
     - the netlist form above
   * - ``goplas.ideal_switch.ideal_switch_comparison(network)``
     - ngspice transient against the z-domain model at three tones
   * - ``goplas.calibration.estimate_edge(tones, reference_gain, order, edge_loss_db)``, ``pick_code(edge_hz, target_hz, table)``
     - edge estimate and trim code
   * - ``goplas.calibration.calibrate(record, tones, reference_gain)``
     - trim code of a filter from its tone gains at code 8, with the record's order, passband loss and trim table
   * - ``python -m goplas.zdomain SPEC [--netlist FILE] [--write-netlist FILE] [--dropped-unit] [--ngspice]``
     - prints the figures of a specification or a netlist
   * - ``goplas check RECORD``
     - exits non-zero on any miss in a design record

The corrected integrators object is the step 2 object with ``ratio_corrected`` on every branch and ``correction_factor`` at the top.

.. list-table::
   :header-rows: 1

   * - key of ``zdomain``
     - contents
   * - ``edge_hz``, ``edge_3db_hz``
     - frequency of A_PB of loss below DC, and of half power
   * - ``atten_2k_db``, ``atten_stopband_db``
     - loss below DC at 2 kHz and at ω_SB
   * - ``dc_gain``, ``dc_gain_db``, ``dc_gain_sign``
     - signed DC gain, its magnitude in dB, and +1 or −1
   * - ``sensitivities``
     - d ln(edge)/d ln(C\ :sub:`int`) of each integrator
   * - ``capacitor_sensitivities``
     - d ln(edge)/d ln(C) of every capacitor of the network, each half on its own
   * - ``noise_transfer``
     - by phase and source, magnitude at DC, rms from DC to the edge, and the integral of its square over the noise band
   * - ``noise_band``
     - the noise band's ends (10 Hz to the passband edge for lpf5) and its grid
   * - ``correction``, ``target``, ``warnings``
     - factor applied and needed, edge before correction, target loss and frequency
   * - ``checks``
     - figure, value, limits, unit, key to change and pass flag of each check against the specification

Extracted arrays
----------------

``goplas/extracted_network.py`` builds the same charge equations from the five extracted integrator arrays: every cap_cmim at its corner's value from the kit's model, every wiring capacitor between the arrays' nets and to ground, with the record's ideal switches and amplifiers. Its figures and comparisons are in Capacitors, z-domain of the extracted arrays.
