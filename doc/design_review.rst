Design review findings
======================

The plan of lpf5 went through three reviews (ordinary operation, limits and mode changes, budgets) and a second reading of the plan and the specification. A second round then measured the first signed-off cells against the plan and ran the tool on held-out specifications and bad input, which gave R12 to R15, and a fresh review of the revised plan gave R16 to R19. This table keeps every finding with the case that fails, what we do about it, and the test or run in this repository that shows the fix holds. Where that test or run does not exist yet, the table says so, and the open item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 18

   * - #
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - CI does not finish in its time budget
     - At 0.37 s of ngspice a clock period for 250 hv devices, the 12 000 periods of the main run and the 8 000 of the faults take about 45 minutes on 8 cores and more than 75 on 2. The longest fault alone runs 2 700 periods on one core.
     - serious
     - Budget 0.25 s a period. Share switches between branches of one phase, step on clock-edge breakpoints, start transients near the steady state, and measure the cost a period on the first extracted slice.
     - ``doc/timing.rst``: ngspice time a device and period on the extracted OTA bench (1.6 ms at 80 points a period, 6 ms at the bench's 545), and CI stage times printed by ``.ci/run`` on 8 cores and under taskset on 2. The measurement on the first extracted integrator slice does not exist yet.
   * - R2
     - THD bench reads the start-up ringing
     - With 200 periods of settling, the 515 µs pole pair has decayed only 3.9 time constants, and an ideal linear filter reads −47 to −64 dB of THD.
     - serious
     - Settle at least 400 periods and fade the tone in. The ideal VCVS netlist must read below −90 dB.
     - thd bench on the ideal-switch VCVS netlist. Does not exist yet (goplas:benches).
   * - R3
     - The half-tail fault fails no row
     - A 200 Hz tone moves an integrator output only 3 to 6 mV a period, so a halved tail current leaves THD, DC gain and edge inside their rows.
     - serious
     - The settling row on the ota cell (0.05% at the end of the shortest phase). The OTA is sized to that target and not far past it.
     - The ``settling`` bench steps the worst integrator by its full-scale transfer (every branch at its source's peak) and holds the row on the extracted OTA, bias generator and array at every corner: 0.00109% at tt, 0.00292% at slow_hot and 0.00608% at fast_cold (``signoff sim signoff/lpf5.toml settling --corner <corner>`` at commit 93ffd60). The OTA stage sizes for the same transfer, 2.66 µs of the 3.5 µs window at its worst corner, and noise sets the tail one step above what settling needs. On the schematic, ``tests/faults/half_tail.patch`` misses the row at every corner, 0.125%, 0.172% and 0.973% against 0.00058%, 0.00219% and 0.00475% clean (settling note, Half-tail fault). ``signoff run signoff/lpf5.toml -v`` under ``.ci/run`` at commit bf1569d holds the settling row at every corner (0.00608% at fast_cold) and catches the ``half_tail`` ``[[fault]]`` (1.17% at fast_cold), so both pending items were dropped.
   * - R4
     - The dropped-unit fault may stay inside edge_untrimmed
     - Dropping one of four units moves the edge −1.5% in integrator 2's array, inside the window, but −7% in integrator 3's.
     - serious
     - Aim the patch at integrator 3's input array, and show the clearance in the z-domain first.
     - ``tests/test_zdomain.py::test_dropped_unit_clearance`` (one unit of four moves the edge −1.53% in integrator 2 and −6.98% into integrator 3). On the drawn arrays, ``tests/test_extracted_arrays.py::test_dropped_unit_leaves_the_window`` takes one unit out of integrator 3's input branch (from V2) in the extracted netlist, which moves the untrimmed edge from 1000.49 Hz to 910.1 Hz (−9.0%), because that branch is one unit and a fractional cell. The dropped_unit fault entries do not exist yet (goplas:faults:dropped-unit).
   * - R5
     - The hz_for_rad design is too large to build in time
     - Denormalising in Hz makes the ratios sum to 647, about 2 700 units and 20 to 30 minutes of extraction. The edge estimator and calibration can crash on a 159 Hz edge.
     - serious
     - The sizing holds the unit count as a constraint and records any excess as a figure. The edge estimate stays finite, the code is clamped and the logarithms are guarded.
     - ``tests/test_calibration.py`` holds the estimator and the calibration routine to R5. With the record's trim table, edges of 159 Hz and 1.6 kHz give finite estimates outside 980 to 1020 Hz and codes clamped at 0 and 15 (``test_r5_edges_with_the_record_table``), and the hz_for_rad design's own record reads 159 Hz at code 8 and clamps at code 0 (``test_hz_for_rad_record_gives_a_finite_estimate_and_a_clamped_code``). Zero, negative, NaN, complex and missing gains are refused before any logarithm. The sizing records the unit count as a check row, so the hz_for_rad record still builds and ``goplas check`` names its 2 548 units against 600 (``goplas design designs/lpf5.toml`` in a copy with ``tests/faults/hz_for_rad.patch`` applied, at commit 9a88e6d). ``tests/test_sizing.py::test_unit_count_just_past_the_limit_and_at_it`` holds that row at its limit. ``tests/test_tool_faults.py::test_hz_for_rad_moves_the_edge_out`` shows the edge leaving the window. The hz_for_rad fault entry does not exist yet (goplas:faults:hz-for-rad).
   * - R6
     - The noise reading scatters
     - An 8 ms record holds 8 bins in the band, about ±18% rms spread, so a true 85 µV reads above 100 µV in one run out of five.
     - serious
     - 12 ms record with a fixed seed, and a 60 µV design target from the z-domain noise model.
     - Noise bench run twice with one seed gives one figure, and a 100 ms record against the z-domain model at tt. Do not exist yet (goplas:benches).
   * - R7
     - The ladder is not exact
     - The damping terms are not LDI pairs. The edge lands at 1006 Hz with damping in one phase, or at 994 Hz with 29.5 dB at 2 kHz when it is delayed.
     - moderate
     - Split each damping capacitor between a delayed and a delay-free branch, then correct the coefficients in the z-domain until the edge is within 0.05% of 1 kHz.
     - ``tests/test_integrators.py::test_damping_placement`` (1006.4, 993.8 and 1000.46 Hz for the three placements) and ``tests/test_cli_design.py::test_record_edge_is_trimmed_to_one_kilohertz`` (record edge 1000.000 Hz).
   * - R8
     - The DC gain reference contradicts the prototype
     - Doubling the input branch reads +6.02 dB against the doubly terminated ladder, and a magnitude-only measurement can't see an inverted filter.
     - moderate
     - Keep α11 = α21, hold the row at −6.02 dB, and measure the gain with its sign.
     - ``tests/test_tool_faults.py::test_swapped_signs_inverts_the_dc_gain`` shows the signed gain in the z-domain. The thd bench on an inverted netlist does not exist yet (goplas:benches, goplas:faults:swapped-signs).
   * - R9
     - The unit capacitor rule takes the wrong bound
     - Taking the smaller of the noise bound (0.34 pF) and the matching bound (0.1 pF) gives 0.1 pF and 163 µV of kT/C noise.
     - moderate
     - The unit is the larger of the two lower bounds.
     - ``tests/test_sizing.py::test_larger_bound_sets_the_unit`` (each bound the larger in turn, in both orders) and ``test_lpf5_unit_is_set_by_kt_over_c``. For lpf5 the kT/C bound is 0.672 pF at slow_hot and the matching bound 7.5 fF, so the unit is a 23 µm square of 797 fF at typical (``goplas design designs/lpf5.toml``, Capacitors, The unit capacitor). The plan's 0.34 pF was too small.
   * - R10
     - Trim range and LSB do not close
     - Code 8 nominal reaches 7 LSB up, so a 0.4% LSB gives only +2.8%. A 0.5% LSB is a quarter of a main unit.
     - moderate
     - LSB of 0.43 to 0.5%, with the trim capacitors drawn as their own small units.
     - The sizing stage puts a 4-bit bank on integrators 3 and 2 with an LSB of 0.562% of each integrating capacitor, and the quantised z-domain table moves the edge 0.459% to 0.472% a code, +3.81% at code 0 and −3.17% at code 15 (``goplas design designs/lpf5.toml`` at commit 6b2994f, trim note, Trim table). ``goplas check`` holds both ends of the LSB window, the range at codes 0 and 15 and a falling table. ``tests/test_trim.py`` covers a step just past 0.43% and 0.5%, a range just short of 3%, the table's edges at codes 0 and 15 and codes −1 and 16 refused. The arrays, the trim switch cell and the calibration routine stand as pending (goplas:trim).
   * - R11
     - Settling sized at the wrong corner and window
     - The OTA's gm follows 1/R of the beta-multiplier, so τ is 1.23 times typical at high R and C, not at slow_hot. The shortest phase at 40% duty less a 200 ns gap is 3.8 µs, not 4 µs.
     - moderate
     - Size at R wcs and C wcs for 3.5 µs. The fast_cold corner uses res wcs and cap wcs.
     - Settling row at every corner on the extracted netlists, met with 0.60 µs to spare at fast_cold, the corner with the least margin (settling note). The locked corners carry res wcs and cap wcs at fast_cold. The OTA stage sizes for a 3.5 µs window at the worst of the three locked corners (``tests/test_ota_sizing.py::test_window_is_the_short_phase_less_the_gap_and_at_most_35_percent_of_the_period``), with every current scaled by the bias generator's predicted output at that corner (``tests/test_bias_sizing.py::test_ota_tail_at_each_corner_is_the_sized_tail_times_the_bias_ratio``). The bias stage predicts 1.208 µA at slow_hot and 0.675 µA at fast_cold with its reference pair in moderate inversion, and the schematic in ngspice agrees within 0.1% at all three corners (``tests/test_bias_sizing.py::test_schematic_in_ngspice_against_the_predicted_current``). The OTA's worst settling corner is fast_cold, 2.66 µs for integrator 1's full-scale transfer. The corner study of the bias note (``python -m goplas.benches.bias_study``) simulates the bias over the five MOS corners, the three RES and CAP corners and −40, 27 and 125 °C, and finds the slowest settling, 2.559 µs, at sf, res wcs, cap wcs and −40 °C, 4 ns more than at the locked fast_cold corner (ff at the same RES, CAP and temperature), at commit 93ffd60. The ``bias_current`` and ``bias_startup`` rows hold at all three corners on the extracted bias generator.
   * - R12
     - The common-mode loop clips the output swing
     - The first cut of the OTA's common-mode loop reaches the outputs through NMOS switches, which stop conducting near 2.43 V. At 2.1 V of differential output the loop senses a clipped plate and pins the other output at 0.87 V, a common-mode error of 132 to 154 mV at all three corners. The swing bench missed it because an ideal source held the common mode.
     - serious
     - Every switch that carries a signal is a transmission gate, inside the OTA as well. The swing is measured in a transient with the OTA's own switched-capacitor loop running.
     - Rows ``ota_swing_low`` and ``ota_swing_high`` on the extracted OTA, measured by the ``ota`` bench in a transient at the heaviest real load with the switched-capacitor loop running: 0.437 to 2.870 V at tt, 0.519 to 2.779 V at slow_hot and 0.387 to 2.920 V at fast_cold (``signoff run signoff/lpf5.toml -v`` at commit 1d13669). ``tests/test_bench_ota.py::test_nmos_switches_fail_the_swing`` runs the same measurement with the old NMOS-only switches and holds it outside both rows (0.95 to 2.35 V).
   * - R13
     - OTA flicker noise alone is over the noise target
     - The first-cut OTA reads 21 µVrms input-referred at slow_hot. The combined noise gain of 3.97 carries that to about 85 µV at the filter output, where the design target is 60 µV.
     - serious
     - Split the noise target in numbers between kT/C and the OTAs (R18), and choose the input gate area and the sink gm from the OTAs' share.
     - Row ``ota_noise`` on the extracted OTA as sized by ``goplas/ota_sizing.py``: 5.41 µV at tt, 6.96 µV at slow_hot and 4.24 µV at fast_cold against 7.5 µV (``signoff run signoff/lpf5.toml -v`` at commit 7ae9301, Sizing note). The first cut read 17.6, 21.9 and 14.3 µV on the same bench. The z-domain noise total of the whole filter waits for the noise bench (lpf5:spec:noise, goplas:benches).
   * - R14
     - The signed-off array is not a filter array
     - The 4:32 array that passed sign-off would give integrator 3 a coefficient about 3.1 times too large, because that integrator's ratios are 0.040 and 0.026.
     - serious
     - Generate each integrator's array from the record's corrected ratios and hold the drawn ratios to the record. The 4:32 array stays as the generator's first proof.
     - ``tests/test_extracted_arrays.py::test_drawn_ratio_holds_the_record`` reads the five extracted arrays (``signoff extract``) and holds every drawn ratio to the record's corrected ratio within one 5 nm step of the fractional cell's length at typical, bcs and wcs, in the ``extracted`` stage of ``make test``. Six corner cases miss by 1.03 to 1.46 steps because the kit keeps CJSW fixed at every corner, and they stay as strict expected failures. The 4:32 array has left sign-off.
   * - R15
     - A design that misses its own specification passes
     - lpf5 at a 10 kHz clock loses only 27.3 dB at 2 kHz in the z-domain, while the summary prints the analog 30.1 dB and ``goplas design`` exits 0. A clock that the ten-times check accepts can also need an edge correction above the 5% limit, which is refused and left as a warning.
     - serious
     - The z-domain stage compares the loss at ω_SB with A_Ω and the corrected edge with its tolerance, and writes each figure with a failing flag when it misses. ``goplas check`` is the gate (R16).
     - ``tests/test_cli_check.py::test_loss_just_past_a_omega`` (0.01 dB short of A_Ω fails ``goplas check``, 0.01 dB over passes), ``tests/test_zdomain.py::test_correction_limit`` (a correction just over 5% is refused, just under applied, 6% refused), ``tests/test_cli_check.py::test_ten_kilohertz_clock_misses_the_stopband`` (``goplas design`` exits 0 and prints the miss, ``goplas check`` fails with the z-domain loss of 27.31 dB and ``clock.period``) and ``test_clock_that_needs_a_large_correction_is_a_clock_miss``. The held-out specifications are kept outside the repository and are run at the next review.
   * - R16
     - Refusing a missed design makes hz_for_rad uncatchable
     - Under the hz_for_rad patch the edge lands at 159 Hz and needs a correction of 6.28 times. If ``goplas design`` exited non-zero, the fault copy would never build, and sign-off counts a crash as no catch.
     - serious
     - ``goplas design`` writes the whole record and exits 0 whenever it can compute one, and ``goplas check`` exits non-zero on any miss. hz_for_rad gets one fault entry on spec:edge and one on the own check.
     - ``tests/test_tool_faults.py::test_hz_for_rad_builds_and_fails_its_own_check`` (``goplas design`` exits 0 and ``goplas check`` exits non-zero under the patch, and a clean copy passes) and ``test_hz_for_rad_moves_the_edge_out`` (159 Hz edge, refused correction). The ``hz_for_rad_check`` [[fault]] entry in ``signoff/lpf5.toml`` plants the patch and fails ``goplas check``. The entry against spec:edge does not exist yet (goplas:faults:hz-for-rad).
   * - R17
     - The device and time budgets contradict each other
     - A minimal count of the first plan is about 307 MOS devices, which at 1.6 ms a device and period costs 0.49 s a period. The first plan's 12 600 main and 8 100 fault periods then take 69 to 86 minutes of ngspice on 2 cores.
     - serious
     - Budget the CI run in device-periods (3.6 million). Start every transient from the z-domain steady state (tones 2 × 300 periods, thd 600) and share switches to reach 250 devices.
     - ``doc/timing.rst``: the cost of a device and period on the extracted OTA bench and on the settling bench (the first bench of an OTA, its bias and its switches after extraction), the MOS count of every cell's schematic with the filter's estimate (``goplas devices``, printed by ``make check``), and CI stage times on 8 cores and on 2 under taskset. Both budgets are missed so far: the estimate is 347 MOS against 250, and the settling bench costs several times 1.6 ms a MOS and period. The cost a period on the first extracted integrator slice and a CI run timed with the filter's benches do not exist yet (goplas:layout, goplas:benches).
   * - R18
     - The noise budget does not close at its own numbers
     - 52 µV of kT/C at slow_hot leaves √(60² − 52²) = 30 µV at the output for the five OTAs, which is 7.5 µV input-referred at the combined gain of 3.97. Four times the first cut's input gate area reaches only 10.5 µV, or 66.7 µV in all.
     - moderate
     - About eight times the input gate area, with sinks and loads at long L and at most 0.3 times the input gm, each device's share taken from its own .noise figures.
     - ``tests/test_ota_sizing.py::test_lpf5_meets_every_target`` and ``test_input_pair_flicker_from_the_table``, and the ``ota_noise`` row at slow_hot (6.96 µV). The input pair's gate area comes from the gm/ID tables' flicker density. The 0.3 ratio of sink gm to input gm is not met: the sinks carry at least the tail current, and gm/ID of about 2.3 /V would lift the low swing end above 0.75 V, so the sinks run at 1.09 and the loads at 0.44 of the input gm, and noise is met with gate area instead. ``test_gm_ratios_are_recorded_but_do_not_gate`` keeps both ratios in the record.
   * - R19
     - The fractional capacitor does not fit the grid
     - A rectangle with the unit's ratio of perimeter to area exists only for one unit or more, and at two units it measures 3.4 by 0.6 unit sides, which no grid site holds.
     - moderate
     - The fractional cell keeps the unit's width and takes its length from the kit's area-plus-perimeter model. It sits in a grid site of its own on the array's centre line.
     - ``tests/test_sizing.py::test_quantised_ratios_hold_the_record_within_one_grid_step`` (every recorded ratio at typical, bcs and wcs) and ``test_every_fraction_is_zero_or_drawable``. The integrator arrays draw each fractional cell in a site of its own beside the centre line. The kit's cmim_core keeps CJSW fixed while cornerCAP scales only the area term, so at bcs and wcs a few ratios with short cells move by just over one 5 nm step; those cases are strict expected failures.
   * - S1
     - Stage 2 gets only the order
     - A Butterworth specification with 1 dB at 1 kHz and 24 dB at 2 kHz gives n = 5. If stage 2 takes the 3 dB-normalised g values with Ωn = ω_PB, the z-domain trim pulls the −3 dB edge to 1 kHz, which is 3 dB of loss where 1 dB is allowed. The −3 dB edge should be at 1 kHz/0.509^(1/5), about 1145 Hz. A Chebyshev specification would get Butterworth g values too. lpf5 passes either way, because its A_PB is 3 dB.
     - serious
     - Step 1 records the response type, A_PB, ε and Ωn = ω_PB/ε^(1/n). Stage 2 must take the type and A_PB from the record, compute its g values from them, reject types the ladder can't realise, and the trim must aim at A_PB of loss at ω_PB.
     - ``tests/test_approximation.py::test_one_db_butterworth_moves_omega_n``, ``tests/test_ladder.py::test_one_db_butterworth``, ``tests/test_integrators.py::test_one_db_butterworth`` and ``tests/test_zdomain.py::test_one_db_passband_aims_at_one_db``. Chebyshev reaches the ladder code only for odd orders and is refused by ``goplas design`` until step 1 builds its coefficients.
   * - S2
     - The start-up row can pass with a dead bias
     - If "settled" is judged against each signal's own final value, a beta-multiplier stuck at zero current is flat at once, and the neighbours' sampling capacitors, reset to vcm, pull the output common mode to vcm each period. startup_us then reads short and idd_ua near zero, and both rows pass while the chip never starts.
     - serious
     - Settled means every OTA bias current within a stated band of its nonzero design value and the output common mode within a band of vcm, both holding until the end of the run. Otherwise the figure fails. The power bench is tested with a dead bias.
     - The bias bench judges its ``bias_startup`` row against the nonzero design current, and ``tests/test_bias_dead.py`` takes the start-up injector out of a copy (``tests/faults/no_startup.patch``). The row then fails at every corner. The outputs stay dead at tt and fast_cold, and at slow_hot the loop starts late by leakage (a strict xfail). The power bench and its dead-bias case for the filter's ``startup`` row do not exist yet (goplas:benches).
