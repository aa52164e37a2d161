OTA
===

The OTA is a fully differential folded cascode with a PMOS input pair and a switched-capacitor common-mode loop. It draws about 10 µA from 3.3 V and uses only sg13_hv_pmos, sg13_hv_nmos and cap_cmim. The input pair works in weak inversion for gm, and the folding node carries the only non-dominant pole of note, so the phase margin is close to 90° with the 5 pF load. The schematic is ``cells/ota.sch`` and its symbol ``cells/ota.sym``.

The ``ibias`` pin is a diode-connected PMOS. The bench, and later the filter's bias generator, sinks 1 µA out of it. That current is mirrored 4:1 into the tail, 1:1 into the two PMOS loads, and 1:1 into three bias branches that make ``vbn``, ``vbn2`` and ``vbp2``. The folding sinks take their gate from ``cmfb``, and ``vbn`` is the reference that the common-mode loop compares against. Every NMOS body is on ``vss`` and every PMOS body on ``vdd``, so the layout needs one n-well potential.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``vdd``
     - supply
     - 3.3 V
   * - ``vss``
     - supply
     - ground and the only NMOS body net
   * - ``inp``, ``inn``
     - input
     - differential input, common mode near ``vcm``
   * - ``outp``, ``outn``
     - output
     - differential output, ``outp`` rises with ``inp``
   * - ``vcm``
     - input
     - common-mode reference, 1.65 V
   * - ``ibias``
     - bias
     - PMOS diode, 1 µA sunk out of the pin
   * - ``phi1``, ``phi2``
     - input
     - non-overlapping clocks of the common-mode loop, high closes the switches

Devices
-------

W is the total width and ng the number of gate fingers. Mirror ratios come from fingers of one unit, so no instance carries m.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - W/L (µm), ng
     - role
     - current
   * - MPB
     - hv PMOS
     - 2/2, 1
     - ``ibias`` diode
     - 1 µA
   * - MPT
     - hv PMOS
     - 8/2, 4
     - tail
     - 4 µA
   * - MP1, MP2
     - hv PMOS
     - 20/1, 4
     - input pair, drains ``x1``, ``x2``
     - 2 µA each
   * - MNS1, MNS2
     - hv NMOS
     - 6/4, 3
     - folding sinks, gate ``cmfb``
     - 3 µA each
   * - MNC1, MNC2
     - hv NMOS
     - 8/4, 2
     - NMOS cascodes, gate ``vbn2``
     - 1 µA each
   * - MPC1, MPC2
     - hv PMOS
     - 4/1, 1
     - PMOS cascodes, gate ``vbp2``, sources ``y1``, ``y2``
     - 1 µA each
   * - MPL1, MPL2
     - hv PMOS
     - 2/2, 1
     - PMOS loads, gate ``ibias``
     - 1 µA each
   * - MPBN, MNBN
     - hv PMOS, hv NMOS
     - 2/2, 2/4
     - ``vbn`` branch, NMOS diode
     - 1 µA
   * - MPBN2, MNBN2
     - hv PMOS, hv NMOS
     - 2/2, 1/8
     - ``vbn2`` branch, low-W/L NMOS diode
     - 1 µA
   * - MNBP2, MPBP2
     - hv NMOS, hv PMOS
     - 2/4, 1.5/4
     - ``vbp2`` branch, low-W/L PMOS diode
     - 1 µA
   * - MS1 to MS8
     - hv NMOS
     - 0.5/0.45, 1
     - common-mode loop switches
     - none
   * - CS1, CS2
     - cap_cmim
     - 18 × 18
     - sense capacitors, ``outp``/``outn`` to ``cmfb``
     - 0.49 pF each
   * - CR1, CR2
     - cap_cmim
     - 18 × 18
     - refresh capacitors, top ``cr_tp``/``cr_tn``, bottom ``cr_bp``/``cr_bn``
     - 0.49 pF each

The current adds up to 1 µA in the ``ibias`` diode, 4 µA in the tail, 2 µA in the output branches and 3 µA in the bias branches, 10 µA in all. The kit's layout rules document, section 5.8, sets the shortest gate at 0.45 µm for the 3.3 V NFET (Gat.a3) and 0.40 µm for the 3.3 V PFET (Gat.a4). Only the switches are drawn that short. Everything in the signal path is 1 µm or longer for gain.

Common-mode loop
----------------

The sense capacitors hold the output common mode against ``cmfb``. On phi1 each refresh capacitor is charged between ``vcm`` (top, MS1 and MS5) and ``vbn`` (bottom, MS2 and MS6). On phi2 it is placed between its output (MS3 and MS7) and ``cmfb`` (MS4 and MS8). In steady state no charge moves on phi2, so each sense capacitor holds vcm − vbn and the sinks see ``vbn`` plus the output common-mode error. The cap_cmim top plate (PLUS) faces the outputs and ``vcm``, and the bottom plate faces ``cmfb`` and the refresh bottoms.

All switches are NMOS. The switch threshold is 0.91 V with the channel at 1.65 V and grows with the body effect, so the phi2 top switches stop conducting for outputs near 2.3 V. The filter swings ±0.25 V per side around 1.65 V, well inside that.

Hand calculation
----------------

Device figures
~~~~~~~~~~~~~~

The device figures come from one ngspice operating point of each unit device at its design current and drain-source voltage, at tt and 27 °C. The run is ``python3 -m goplas.benches.ota --devices build/ota_devices`` at commit 77ac43e (deck ``benches/ota_devices.sp.j2``). Body effect is left out except on the switches.

.. list-table::
   :header-rows: 1

   * - device
     - I\ :sub:`D` (µA)
     - \|V\ :sub:`DS`\| (V)
     - g\ :sub:`m` (µS)
     - g\ :sub:`ds` (nS)
     - g\ :sub:`m`/I\ :sub:`D` (1/V)
     - \|V\ :sub:`Dsat`\| (V)
     - C\ :sub:`gg` (fF)
   * - MP1
     - 2.05
     - 2.3
     - 33.3
     - 26.5
     - 16.3
     - 0.12
     - 47.8
   * - MPL1
     - 0.99
     - 0.25
     - 6.92
     - 145
     - 7.0
     - 0.20
     - 12.7
   * - MPC1
     - 1.01
     - 1.4
     - 12.4
     - 12.5
     - 12.3
     - 0.14
     - 10.8
   * - MNS1
     - 2.92
     - 0.3
     - 24.2
     - 332
     - 8.3
     - 0.21
     - 66.8
   * - MNC1
     - 1.02
     - 1.35
     - 14.0
     - 27.1
     - 13.7
     - 0.14
     - 78.5
   * - MNBN
     - 1.00
     - 0.79
     - 8.29
     - 32.3
     - 8.3
     - 0.21
     - 22.1

The switch MS1 (gate 3.3 V, channel at 1.65 V) has 7.6 kΩ and MS2 (channel at 0.79 V) has 3.9 kΩ. The hv NMOS has a much lower g\ :sub:`m`/g\ :sub:`ds` than the hv PMOS at the same length, so the NMOS side sets the output resistance.

Gain, UGF and phase margin
~~~~~~~~~~~~~~~~~~~~~~~~~~

The input pair runs at g\ :sub:`m`/I\ :sub:`D` = 16.3, which gives g\ :sub:`m1` = 33.3 µS at 2 µA. The resistance at the folding node is r\ :sub:`x` = 1/(g\ :sub:`ds,MNS1` + g\ :sub:`ds,MP1`) = 2.79 MΩ. Looking into the cascodes,

- R\ :sub:`n` = r\ :sub:`o,MNC1` + r\ :sub:`x` (1 + g\ :sub:`m,MNC1` r\ :sub:`o,MNC1`) = 37 MΩ + 2.79 MΩ × 517 = 1.48 GΩ,
- R\ :sub:`p` = r\ :sub:`o,MPC1` + r\ :sub:`o,MPL1` (1 + g\ :sub:`m,MPC1` r\ :sub:`o,MPC1`) = 80 MΩ + 6.88 MΩ × 995 = 6.93 GΩ,

so R\ :sub:`out` = 1.22 GΩ and A\ :sub:`0` = g\ :sub:`m1` R\ :sub:`out` = 40 600, or 92.2 dB.

We read "5 pF differential load" as 5 pF from each output to ``vss``. For the differential signal that equals 2.5 pF between the outputs, and it loads the common mode as well. With phi1 closed the sense capacitor adds 0.49 pF to each output (``cmfb`` is a virtual ground for the differential signal) and the drains about 30 fF, so C\ :sub:`out` = 5.52 pF and UGF = g\ :sub:`m1`/(2π C\ :sub:`out`) = 961 kHz.

The non-dominant pole sits at the folding node. C\ :sub:`x` is the cascode gate capacitance (78.5 fF) plus about 15 fF of sink drain and 30 fF of input-pair drain, 125 fF in all, which puts the pole at g\ :sub:`m,MNC1`/(2π C\ :sub:`x`) = 18 MHz. The PMOS cascode source node has about 21 fF and a pole near 95 MHz. The phase margin is then 90° − atan(0.96/18) − atan(0.96/95) = 86.4°.

Swing
~~~~~

The low end of each output is V\ :sub:`x` + V\ :sub:`Dsat,MNC1` and the high end V\ :sub:`y` − V\ :sub:`Dsat,MPC1`. The ``vbn2`` diode is a 1/8 NMOS, which puts ``x1`` at 0.29 V at tt, just above the sink's 0.21 V saturation voltage. The ``vbp2`` diode is a 1.5/4 PMOS, which puts ``y1`` at 3.06 V. That gives 0.43 V and 2.92 V. The PMOS loads run 0.25 V from the rail, just above their 0.20 V saturation voltage. We accept that for swing at slow_hot, because the PMOS cascode (g\ :sub:`m`/g\ :sub:`ds` near 1000) still makes R\ :sub:`p` nearly five times R\ :sub:`n`.

Common-mode loop sizing
~~~~~~~~~~~~~~~~~~~~~~~

The cap_cmim model gives 1.5 fF/µm² and 40 aF/µm of perimeter, so an 18 × 18 µm plate is 0.489 pF. Each phi2 leaves C\ :sub:`s`/(C\ :sub:`s` + C\ :sub:`r`) = 0.5 of the common-mode error on the sense capacitors. The refresh time constant is 1.44 clock periods, 14 µs at 100 kHz. The switch time constants are at most 7.6 kΩ × 0.49 pF = 3.7 ns, far inside the 4.74 µs phases.

The settled error has two parts. The sinks and the ``vbn`` diode run at different drain voltages (0.29 V and 0.79 V), so the sinks need ``cmfb`` slightly above ``vbn``, and the output common mode moves by the same amount. The ideal-loop operating point gives ``cmfb`` − ``vbn`` = 1.86 mV at tt. The second part is switch charge. MS2 leaves about C\ :sub:`gg`(V\ :sub:`GS` − V\ :sub:`T`) = 0.81 fF × 1.71 V = 1.4 fC, half of it on the refresh bottom plate, which is 1.4 mV on 0.49 pF. MS4 switches at the same gate drive and takes most of it back, so we expect 0.5 mV to 3.3 mV in all.

Clock coupling onto the refresh bottom plates does not cancel. A capacitance C\ :sub:`c` from phi2 to ``cr_bp`` alone moves the output common mode by up to 3.3 V × C\ :sub:`c`/(2 C\ :sub:`r`), 3.4 mV per fF. We ask the layout to keep that coupling below 0.5 fF and equal on both sides.

Bench
-----

``python3 -m goplas.benches.ota`` is the command bench of ``signoff/lpf5.toml``. It runs once per corner with signoff's header and netlist and works in ``$SIGNOFF_DIR``. It writes its own ``.spiceinit`` there with the kit's OSDI models and one ngspice thread. The sources are ideal and live only in the bench. A 1 µA sink pulls on ``ibias``, ``vcm`` is 1.65 V, and each output has 5 pF to ``vss``.

The ``cmfb`` net floats at DC, so a plain operating point of the cell has no solution. We split the bench in two.

- **Open loop.** phi1 is held high and phi2 low, so the refresh capacitors sit between ``vcm`` and ``vbn`` and every node has a DC path. A behavioural source drives ``xdut.cmfb`` with ``vbn`` + 10 × (output common mode − ``vcm``). A servo with a 10\ :sup:`12` s time constant sets the differential input at DC and is open at every AC frequency, so an offset cannot rail the outputs. The AC sweep runs from 1 mHz to 1 GHz at 20 points a decade. The DC gain is read at 1 mHz. The UGF is the first 0 dB crossing, interpolated in log frequency, and the phase margin is the least of 180° plus the phase over all crossings. With phi1 closed the outputs carry less capacitance than on phi2, so the UGF is higher and the phase margin lower than on phi2. A second operating-point sweep walks the differential output from balance to ±2.8 V and reads back the input. The swing ends are the single-ended outputs at which the incremental gain first drops below 70 dB.
- **Switched-capacitor loop.** A transient runs the clocks for 30 periods of 10 µs. phi1 starts high, falls at 4.75 µs and rises again at 10 µs. phi2 rises at 5.0 µs and falls at 9.75 µs. The edges take 10 ns, which leaves 240 ns between one clock reaching 0 V and the other starting to rise. The transient starts with ``cmfb`` at the value from the ideal loop. The common-mode error is sampled 20 ns before each phi2 starts to fall and averaged over the last five periods. The five periods before must agree within 1 mV, or the run fails as not settled. The supply current is the mean over the last ten periods.

The post-processing fails, and the command exits with 1, on any ngspice error line, a missing or garbled output file, a NaN, a gain that never crosses 0 dB, a low-frequency phase more than 10° from 0 (an inverted or unbalanced amplifier), a gain that is not flat to 0.1 dB between the two lowest frequencies, or an unsettled common mode. ``tests/test_bench_ota.py`` covers each of these and a case on each side of every limit.

The bench prints these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - limit
   * - ``dc_gain_db``
     - dB
     - at least 70
   * - ``phase_margin_deg``
     - deg
     - at least 60
   * - ``cm_error_mv``
     - mV
     - at most 20, magnitude
   * - ``ugf_hz``
     - Hz
     - printed
   * - ``idd_ua``
     - µA
     - printed
   * - ``swing_low_v``, ``swing_high_v``
     - V
     - printed, target 0.6 V and 2.7 V

Results
-------

The schematic results were made by ``signoff sim signoff/lpf5.toml ota --schematic --corner CORNER`` at commit 77ac43e.

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - UGF (kHz)
     - phase margin (°)
     - CM error (mV)
     - swing (V)
     - I\ :sub:`DD` (µA)
   * - tt, 27 °C
     - 92.3
     - 949
     - 88.1
     - +3.15
     - 0.43 to 2.87
     - 10.01
   * - slow_hot, ss, 125 °C
     - 91.8
     - 759
     - 88.3
     - +2.45
     - 0.52 to 2.78
     - 10.01
   * - fast_cold, ff, −40 °C
     - 92.7
     - 1132
     - 87.8
     - +3.49
     - 0.38 to 2.92
     - 10.02

The extracted results were made by ``signoff sim signoff/lpf5.toml ota --corner CORNER`` at the same commit, on ``build/gds/ota.gds`` from ``make build/gds/ota.gds``. DC gain and swing do not change, because the extraction adds capacitance only.

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - UGF (kHz)
     - phase margin (°)
     - CM error (mV)
     - I\ :sub:`DD` (µA)
   * - tt
     - 92.3
     - 944
     - 87.9
     - +6.59
     - 10.01
   * - slow_hot
     - 91.8
     - 755
     - 88.1
     - +6.31
     - 10.01
   * - fast_cold
     - 92.7
     - 1127
     - 87.6
     - +7.12
     - 10.02

Every limit is met at every corner on both netlists. The extracted common-mode error is about 3.5 mV above the schematic one. The largest clock coupling left on the loop nodes is 2.8 fF from phi2 to ``cmfb``, while phi2 to ``cr_bp`` and ``cr_bn`` is 0.46 fF on each side.

Comparisons
-----------

Each figure was compared at tt on the schematic with the hand calculation above or with a second simulation. ``python3 -m goplas.benches.ota --compare build/ota_compare`` at commit 77ac43e runs the second simulations, and ``tests/test_bench_ota.py`` holds the same comparisons with the tolerances in the last column.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - hand calculation
     - second simulation
     - test tolerance
   * - DC gain
     - 92.29 dB
     - 92.2 dB (unit devices), 90.2 dB (devices in the circuit)
     - 92.29 dB, slope of a DC sweep through balance, same sign
     - 0.5 dB to the sweep, 3 dB to the hand value
   * - UGF
     - 949 kHz
     - 961 kHz
     - −0.36 dB at 949 kHz, tone with the clocks running
     - 1 dB
   * - phase margin
     - 88.1°
     - 86.4°
     - 88.1°, phase of the same tone
     - 2°
   * - CM error
     - +3.15 mV
     - +0.5 mV to +3.3 mV
     - +13.14 mV with the cell's ``vcm`` 10 mV above the bench's, +13.15 mV expected
     - 1 mV
   * - swing
     - 0.43 V to 2.87 V
     - 0.43 V to 2.92 V
     - none
     - 0.15 V
   * - I\ :sub:`DD`
     - 10.01 µA
     - 10 µA
     - none
     - 0.5 µA

The tone runs with both clocks. On phi2 the refresh capacitors add 0.49 pF to each output, so the gain at the AC UGF reads about 0.4 dB low, as seen. In the ``vcm`` shift run the cell's reference moves while the bench still measures against 1.65 V, so a swapped sign or a factor of 2 in the common-mode measurement would show as an error of 10 mV or more. The swing sweep holds the output common mode at ``vcm``, so both outputs reach their ends at once and the bench reports the side that fails first. Here the low side sets both ends, and the hand value for the high end is 0.05 V beyond the bench's.

Run time
--------

The transient of the bench has 30 clock periods and 26 hv devices. At tt on the schematic, ngspice reported 4.23 s, 4.27 s and 5.58 s of transient analysis time in three runs of ``signoff sim signoff/lpf5.toml ota --schematic --corner tt`` at commit 77ac43e, on a machine shared with other jobs. The median is 5.5 ms of CPU time per hv device per clock period, with about 530 time points a period.
