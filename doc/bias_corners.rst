Bias bench and corner study
===========================

The ``bias`` bench measures ``lpf5_bias`` as it runs in the filter. Each of the five outputs sinks the ``ibias`` pin of its own OTA, so every output sees the OTA's bias diode and the gates of the mirrors that hang on it, with their wiring. On the extracted run both cells are extracted. The OTAs sit in their reset phase (``phi1`` closed, ``phi2`` open) with their inputs at ``vcm``, because the bench is about the bias pins and not about the signal path. The only ideal elements are the supply, ``vcm`` and a zero-volt source at each ``ibias`` pin that reads the output's current.

Supply ramp and run
-------------------

``vdd`` ramps from 0 V to the corner's supply (3.3 V) in 1 µs, and ``vcm`` ramps with it to 1.65 V. The run goes on for three times the start-up limit past the end of the ramp, 300 µs for the 100 µs limit, with the time step held at or below 0.1 µs. So a current that enters the band late and then leaves it again is seen. The bench is ``python3 -m goplas.benches.bias`` (deck ``benches/bias_tran.sp.j2``), and it reads the design current, the band and the start-up limit from the record's ``bias`` object.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - what it reads
   * - ``bias.current_error_pct``
     - ``bias_current``
     - −40% to +30%
     - (I/1 µA − 1) × 100 of the output farthest from the design current, signed, each output averaged over the last 10 µs of the run
   * - ``bias.startup_us``
     - ``bias_startup``
     - at most 100 µs
     - time from the end of the ramp until every output is inside the band and stays there to the end of the run

The rows take their limits from ``bias.band`` and ``bias.startup_limit_s``, and ``tests/test_bench_bias.py`` holds them equal to the record. Note that the band is judged against the nonzero design current, never against each output's own final value. A dead bias is therefore never inside the band, and the start-up figure is then the whole run past the ramp (300 µs), which fails the row. The same happens to a bias that leaves the band before the end. An output that is already inside the band when the ramp ends, and stays, reads 0.

At every corner the loop starts during the ramp, so the start-up figure is small:

.. list-table::
   :header-rows: 1

   * - corner
     - current error, schematic (%)
     - start-up, schematic (µs)
     - current error, extracted (%)
     - start-up, extracted (µs)
   * - tt
     - +0.04
     - 0.12
     - +0.04
     - 0.15
   * - slow_hot
     - +20.77
     - 0.13
     - +20.77
     - 0
   * - fast_cold
     - −32.51
     - 0.08
     - −32.51
     - 0

The schematic figures were made by ``signoff sim signoff/lpf5.toml bias --corner tt,slow_hot,fast_cold --schematic -j 2`` and the extracted ones by the same command without ``--schematic``, both at commit af0dd21 after ``make``. One extracted run takes about 26 s of ngspice time.

We read no figure for the injector's current after release. On the extracted cell the devices are renumbered, and a zero-volt source can't be put inside the cell, so its current can't be read directly. The supply current can't resolve it either, because the injector carries picoamperes beside several microamperes of other branches. The nets ``su`` and ``vbp`` do keep their names through extraction, so a later row could apply their voltages to a kit device of MNI's size in a second operating point. Until then the sizing's own figure (at most 0.002 nA) is the only one.

Dead bias
---------

Review case S2 asks whether a start-up row can pass with a bias that never starts. ``tests/faults/no_startup.patch`` takes the injector MNI out of the committed schematic, from which ``make`` netlists the cell, and ``tests/test_bias_dead.py`` applies it to a copy of the project and runs the bench on the schematic at every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - current error (%)
     - start-up (µs)
   * - tt
     - −100.0
     - 300
   * - slow_hot
     - +20.77
     - 166.9
   * - fast_cold
     - −100.0
     - 300

The figures are those of ``signoff sim signoff/lpf5.toml bias --schematic --corner tt,slow_hot,fast_cold -j 2`` in such a copy, made as the test makes it, at commit af0dd21. The row fails at every corner. At tt and fast_cold the outputs stay near zero current for the whole run, so the clean circuit really needs its start-up there. At slow_hot (ss, 125 °C) the loop starts by leakage alone and enters the band 167 µs after the ramp, which is later than the limit but not dead. The test keeps that case as a strict xfail with its reason. Note that a bias generator that starts only by leakage at the hot corner would pass a longer limit, so the injector must stay however the limit moves.

Corner study
------------

The reference pair is in moderate inversion, so the bias current follows neither 1/R nor 1/(µR²) exactly, and the slowest OTA settling can't be assumed from the locked corners (review finding R11). ``python -m goplas.benches.bias_study`` runs an operating point of the schematic at every MOS corner (tt, ss, ff, sf, fs of the hv models), every RES corner (typ, bcs, wcs) and −40, 27 and 125 °C, 45 runs at two at a time. Each output sinks a bias diode of the OTA's MPB size, and ``ib1`` also feeds the OTA's tail MPT and input pair (MP1, MP2) at the record's sizes, with the inputs at ``vcm`` and the drains held at the folding node's design voltage. The tail current, the input pair's gm and its gate capacitance are read from that run.

The settling of each integrator's full-scale transfer then comes from ``ota_sizing.transfer_settling()`` with these values and the integrator's load at each CAP corner (typ, bcs, wcs), as the sizing computes it. The capacitors do not move the bias, so the CAP corner enters only here. At the three locked corners the study also runs ``ota_sizing.predict()`` with every OTA current scaled by the simulated bias over 1 µA. The two agree within 10%, and the simulated gm is 4 to 7% above the tables':

.. list-table::
   :header-rows: 1

   * - corner
     - bias (µA)
     - gm simulated (µS)
     - settling from transfer_settling() (µs)
     - gm from the tables (µS)
     - settling from predict() (µs)
   * - tt
     - 1.000
     - 52.19
     - 2.065
     - 49.89
     - 2.189
   * - slow_hot
     - 1.208
     - 46.98
     - 2.138
     - 43.96
     - 2.334
   * - fast_cold
     - 0.675
     - 47.47
     - 2.555
     - 45.61
     - 2.663

Each cell of the table below gives the bias current in µA and the worst integrator's settling in µs at CAP typ, bcs and wcs, against the 3.5 µs window. The table was made by ``.venv/bin/python -m goplas.benches.bias_study --jobs 1 --json build/bias_study.json`` at commit 93ffd60, after ``make``.

.. list-table::
   :header-rows: 1

   * - MOS
     - T (°C)
     - RES typ: µA, settling µs (CAP typ/bcs/wcs)
     - RES bcs: µA, settling µs (CAP typ/bcs/wcs)
     - RES wcs: µA, settling µs (CAP typ/bcs/wcs)
   * - tt
     - -40
     - 0.782, 2.14/2.02/2.29
     - 0.905, 1.90/1.80/2.03
     - 0.687, 2.38/2.24/2.54
   * - tt
     - 27
     - 1.000, 2.06/1.97/2.16
     - 1.157, 1.84/1.76/1.93
     - 0.879, 2.29/2.18/2.40
   * - tt
     - 125
     - 1.347, 2.03/1.94/2.12
     - 1.560, 1.82/1.74/1.90
     - 1.183, 2.24/2.14/2.34
   * - ss
     - -40
     - 0.799, 2.12/2.01/2.27
     - 0.925, 1.88/1.79/2.01
     - 0.701, 2.36/2.22/2.53
   * - ss
     - 27
     - 1.022, 2.05/1.96/2.15
     - 1.184, 1.84/1.75/1.92
     - 0.897, 2.27/2.17/2.39
   * - ss
     - 125
     - 1.377, 2.02/1.94/2.11
     - 1.596, 1.81/1.73/1.89
     - 1.208, 2.24/2.14/2.34
   * - ff
     - -40
     - 0.768, 2.15/2.03/2.30
     - 0.887, 1.91/1.81/2.04
     - 0.675, 2.39/2.24/2.55
   * - ff
     - 27
     - 0.981, 2.07/1.98/2.18
     - 1.134, 1.85/1.77/1.94
     - 0.863, 2.29/2.19/2.42
   * - ff
     - 125
     - 1.320, 2.04/1.95/2.13
     - 1.527, 1.83/1.75/1.90
     - 1.160, 2.25/2.15/2.35
   * - sf
     - -40
     - 0.772, 2.15/2.03/2.30
     - 0.893, 1.91/1.81/2.04
     - 0.678, 2.39/2.25/2.56
   * - sf
     - 27
     - 0.987, 2.07/1.98/2.18
     - 1.142, 1.86/1.77/1.94
     - 0.868, 2.30/2.19/2.42
   * - sf
     - 125
     - 1.330, 2.04/1.95/2.13
     - 1.539, 1.83/1.75/1.90
     - 1.168, 2.25/2.15/2.35
   * - fs
     - -40
     - 0.794, 2.12/2.01/2.27
     - 0.918, 1.89/1.79/2.02
     - 0.697, 2.36/2.22/2.53
   * - fs
     - 27
     - 1.014, 2.06/1.96/2.15
     - 1.174, 1.84/1.75/1.92
     - 0.891, 2.27/2.17/2.39
   * - fs
     - 125
     - 1.366, 2.02/1.93/2.11
     - 1.582, 1.81/1.73/1.89
     - 1.199, 2.23/2.14/2.33

The bias current is set mostly by the temperature and the resistor. It is lowest cold with high resistors and highest hot with low ones, and the MOS corner moves it by only a few percent. The slowest settling is 2.559 µs at sf, res wcs, cap wcs and −40 °C (integrator 1, 0.678 µA), with 0.94 µs to spare. The locked corner fast_cold (ff at the same RES, CAP and temperature, 0.675 µA) reads 2.555 µs, 4 ns less, and the other three MOS corners there lie within 0.04 µs. The locked corners therefore hold the worst settling combination to within 0.2%, which is far inside the margin to the window.

The largest bias current is 1.596 µA (+59.6%) at ss, res bcs and 125 °C. That is outside the +30% end of the ``bias_current`` band, which covers only the locked corners. It costs supply current rather than settling (each OTA draws about 1.6 times its 16 µA), and the supply current row has about three times margin. A characterisation run of ``bias_current`` over all corners would miss there, though.
