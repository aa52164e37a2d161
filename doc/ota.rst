OTA
===

The OTA is a fully differential folded cascode with a PMOS input pair and a switched-capacitor common-mode loop. It draws 16 µA from 3.3 V and uses only sg13_hv_pmos, sg13_hv_nmos and cap_cmim. The input pair works in weak inversion for gm, and the folding node carries the only non-dominant pole of note, so the phase margin stays above 60° even at the lightest load that an integrator gives it. The schematic is ``cells/ota.sch`` and its symbol ``cells/ota.sym``.

Every size comes from the ``ota`` stage of ``goplas design``, which sizes the cell by gm/ID for all five integrators (see the OTA sizing note). ``cells/write_ota.py`` writes the schematic and symbol from the record's ``ota`` object, and the first text line of ``cells/ota.sch`` names the command. The sizes below are those of the lpf5 record.

The ``ibias`` pin is a diode-connected PMOS. The filter's bias generator sinks 1 µA out of it at tt. That current is mirrored 5:1 into the tail, 3.5:1 into each PMOS load, and 1:1 into three bias branches that make ``vbn``, ``vbn2`` and ``vbp2``. The folding sinks take their gate from ``cmfb``, and ``vbn`` is the reference that the common-mode loop compares against. Every NMOS body is on ``vss`` and every PMOS body on ``vdd``, so the layout needs one n-well potential.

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
   * - ``phi1b``, ``phi2b``
     - input
     - complements of ``phi1`` and ``phi2`` from the clock generator, low closes the PMOS half of a transmission gate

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
     - 6.5/8, 2
     - ``ibias`` diode
     - 1 µA
   * - MPT
     - hv PMOS
     - 32.5/8, 10
     - tail
     - 5 µA
   * - MP1, MP2
     - hv PMOS
     - 271.88/4, 28
     - input pair, drains ``x1``, ``x2``
     - 2.5 µA each
   * - MNS1, MNS2
     - hv NMOS
     - 25.92/8, 12
     - folding sinks, gate ``cmfb``
     - 6 µA each
   * - MNC1, MNC2
     - hv NMOS
     - 7.31/1, 1
     - NMOS cascodes, gate ``vbn2``
     - 3.5 µA each
   * - MPC1, MPC2
     - hv PMOS
     - 28.74/1, 3
     - PMOS cascodes, gate ``vbp2``, sources ``y1``, ``y2``
     - 3.5 µA each
   * - MPL1, MPL2
     - hv PMOS
     - 22.75/8, 7
     - PMOS loads, gate ``ibias``
     - 3.5 µA each
   * - MPBN, MNBN
     - hv PMOS, hv NMOS
     - 6.5/8, 2 and 4.32/8, 2
     - ``vbn`` branch, NMOS diode
     - 1 µA
   * - MPBN2, MNBN2
     - hv PMOS, hv NMOS
     - 6.5/8, 2 and 0.73/8, 1
     - ``vbn2`` branch, low-W/L NMOS diode
     - 1 µA
   * - MNBP2, MPBP2
     - hv NMOS, hv PMOS
     - 4.32/8, 2 and 3.09/8, 1
     - ``vbp2`` branch, low-W/L PMOS diode
     - 1 µA
   * - MS1 to MS8
     - hv NMOS
     - 0.3/0.45, 1
     - common-mode loop switches
     - none
   * - MPS3, MPS7
     - hv PMOS
     - 0.3/0.4, 1
     - PMOS halves of the transmission gates with MS3 and MS7, gate ``phi2b``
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

The current adds up to 1 µA in the ``ibias`` diode, 5 µA in the tail, 7 µA in the output branches and 3 µA in the bias branches, 16 µA in all. The kit's layout rules document, section 5.8, sets the shortest gate at 0.45 µm for the 3.3 V NFET (Gat.a3) and 0.40 µm for the 3.3 V PFET (Gat.a4). Only the switches are drawn that short. Everything in the signal path is 1 µm or longer for gain. The switch stage sizes the loop's switches at 0.15 µm, and the OTA stage draws them at 0.3 µm, the least finger that the layout generator contacts.

Common-mode loop
----------------

The sense capacitors hold the output common mode against ``cmfb``. On phi1 each refresh capacitor is charged between ``vcm`` (top, MS1 and MS5) and ``vbn`` (bottom, MS2 and MS6). On phi2 it is placed between its output (MS3 and MS7) and ``cmfb`` (MS4 and MS8). In steady state no charge moves on phi2, so each sense capacitor holds vcm − vbn and the sinks see ``vbn`` plus the output common-mode error. The cap_cmim top plate (PLUS) faces the outputs and ``vcm``, and the bottom plate faces ``cmfb`` and the refresh bottoms.

The switches that carry an output, MS3 and MS7, are transmission gates with MPS3 and MPS7. A single NMOS there has a threshold of 0.91 V with its channel at 1.65 V, growing with the body effect, so it stops conducting for outputs near 2.4 V. The refresh capacitor then charges only to that level, the loop senses too low a common mode and raises it, and at a 2.1 V differential output the low side sits near 0.85 V with the common mode about 0.25 V high (design review finding R12). Every other switch ties a plate to ``vcm`` (MS1, MS5), to ``vbn`` (MS2, MS6) or to ``cmfb`` (MS4, MS8), which the loop holds within a few millivolts of ``vbn``, so a single NMOS with at least 1.65 V of gate drive serves there. No switch of the loop needs ``phi1b``. The port is there because the clock generator provides both complements to every cell, and the layout gives it a labelled piece of track next to the other clocks.

Hand calculation
----------------

The hand calculation, bench results, comparisons and run time below are those of the first cut at the commits they name (20/1 µm input devices, 10 µA). The sized OTA's hand calculations, its comparison with ngspice and its sign-off results at every corner are in the OTA sizing note.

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

The switch MS1 (gate 3.3 V, channel at 1.65 V) has 7.6 kΩ and MS2 (channel at 0.79 V) has 3.9 kΩ. MPS3 (gate 0 V, channel at 2.7 V, where its NMOS partner is off) has 16.2 kΩ at tt, from the same run at commit 1d13669. The hv NMOS has a much lower g\ :sub:`m`/g\ :sub:`ds` than the hv PMOS at the same length, so the NMOS side sets the output resistance.

Gain, UGF and phase margin
~~~~~~~~~~~~~~~~~~~~~~~~~~

The input pair runs at g\ :sub:`m`/I\ :sub:`D` = 16.3, which gives g\ :sub:`m1` = 33.3 µS at 2 µA. The resistance at the folding node is r\ :sub:`x` = 1/(g\ :sub:`ds,MNS1` + g\ :sub:`ds,MP1`) = 2.79 MΩ. Looking into the cascodes,

- R\ :sub:`n` = r\ :sub:`o,MNC1` + r\ :sub:`x` (1 + g\ :sub:`m,MNC1` r\ :sub:`o,MNC1`) = 37 MΩ + 2.79 MΩ × 517 = 1.48 GΩ,
- R\ :sub:`p` = r\ :sub:`o,MPC1` + r\ :sub:`o,MPL1` (1 + g\ :sub:`m,MPC1` r\ :sub:`o,MPC1`) = 80 MΩ + 6.88 MΩ × 995 = 6.93 GΩ,

so R\ :sub:`out` = 1.22 GΩ and A\ :sub:`0` = g\ :sub:`m1` R\ :sub:`out` = 40 600, or 92.2 dB.

The phase margin is taken at the lightest real load, 0.677 pF on each output (see Bench). The static common-mode loop adds the sense capacitor, 0.49 pF (``cmfb`` is a virtual ground for the differential signal), and the drains about 30 fF, so C\ :sub:`out` = 1.20 pF and UGF = g\ :sub:`m1`/(2π C\ :sub:`out`) = 4.42 MHz.

The non-dominant pole sits at the folding node. C\ :sub:`x` is the cascode gate capacitance (78.5 fF) plus about 15 fF of sink drain and 30 fF of input-pair drain, 125 fF in all, which puts the pole at g\ :sub:`m,MNC1`/(2π C\ :sub:`x`) = 18 MHz. The PMOS cascode source node has about 21 fF and a pole near 95 MHz. The phase margin is then 90° − atan(4.42/18) − atan(4.42/95) = 73.5°. This is a bound rather than an estimate, because only the gate-source part of the cascode's C\ :sub:`gg` loads the folding node. With C\ :sub:`x` = 80 fF the pole moves to 28 MHz and the margin to 78°.

Swing
~~~~~

The low end of each output is V\ :sub:`x` + V\ :sub:`Dsat,MNC1` and the high end V\ :sub:`y` − V\ :sub:`Dsat,MPC1`. The ``vbn2`` diode is a 1/8 NMOS, which puts ``x1`` at 0.29 V at tt, just above the sink's 0.21 V saturation voltage. The ``vbp2`` diode is a 1.5/4 PMOS, which puts ``y1`` at 3.06 V. That gives 0.43 V and 2.92 V. The PMOS loads run 0.25 V from the rail, just above their 0.20 V saturation voltage. We accept that for swing at slow_hot, because the PMOS cascode (g\ :sub:`m`/g\ :sub:`ds` near 1000) still makes R\ :sub:`p` nearly five times R\ :sub:`n`.

Noise
~~~~~

In the band of 10 Hz to 1 kHz the noise is flicker noise of the devices that carry the signal current: the input pair, the folding sinks and the PMOS loads. A sink or a load adds its own gate noise scaled by its g\ :sub:`m` over g\ :sub:`m1`, and the two halves add in power, so

v\ :sub:`n,in`\ :sup:`2` = 2 [v\ :sub:`MP1`\ :sup:`2` + (g\ :sub:`m,MNS1`/g\ :sub:`m1`)\ :sup:`2` v\ :sub:`MNS1`\ :sup:`2` + (g\ :sub:`m,MPL1`/g\ :sub:`m1`)\ :sup:`2` v\ :sub:`MPL1`\ :sup:`2`].

The cascodes are degenerated by the high resistance below them, and the tail and the bias gates move both halves alike, so they are left out. Each v is the device's own gate-referred noise from 10 Hz to 1 kHz, from a .noise run of that device alone with its four terminals at their voltages in the cell (deck ``benches/ota_noise_devices.sp.j2``). At tt on the schematic, from ``python3 -m goplas.benches.ota --compare build/ota_compare`` at commit 1d13669:

.. list-table::
   :header-rows: 1

   * - device
     - gate noise alone (µV rms)
     - g\ :sub:`m` (µS)
     - share at the input (µV rms)
     - in the cell's .noise (µV rms)
   * - MP1
     - 8.36
     - 33.6
     - 8.36
     - 8.58
   * - MNS1
     - 9.79
     - 24.3
     - 7.08
     - 7.29
   * - MPL1
     - 24.5
     - 6.89
     - 5.02
     - 5.23

That gives 17.1 µV rms, against 17.6 µV from the bench. The loads, which run at g\ :sub:`m`/I\ :sub:`D` = 7, have the most gate noise, and the sinks at 0.72 times the input g\ :sub:`m` add almost as much as the input pair. The last column is each device's total in the cell's own .noise. ngspice also lists the noise sources inside each device, but for the kit's OSDI models those parts do not add up to the device's total, so the bench reads only the totals.

Common-mode loop sizing
~~~~~~~~~~~~~~~~~~~~~~~

The cap_cmim model gives 1.5 fF/µm² and 40 aF/µm of perimeter, so an 18 × 18 µm plate is 0.489 pF. Each phi2 leaves C\ :sub:`s`/(C\ :sub:`s` + C\ :sub:`r`) = 0.5 of the common-mode error on the sense capacitors. The refresh time constant is 1.44 clock periods, 14 µs at 100 kHz. The NMOS switch time constants are at most 7.6 kΩ × 0.49 pF = 3.7 ns, and MPS3 alone at 2.7 V gives 16.2 kΩ × 0.49 pF = 7.9 ns, all far inside the 4.74 µs phases.

The settled error has two parts. The sinks and the ``vbn`` diode run at different drain voltages (0.29 V and 0.79 V), so the sinks need ``cmfb`` slightly above ``vbn``, and the output common mode moves by the same amount. The ideal-loop operating point gives ``cmfb`` − ``vbn`` = 1.86 mV at tt. The second part is switch charge. MS2 leaves about C\ :sub:`gg`(V\ :sub:`GS` − V\ :sub:`T`) = 0.81 fF × 1.71 V = 1.4 fC, half of it on the refresh bottom plate, which is 1.4 mV on 0.49 pF. MS4 switches at the same gate drive and takes most of it back, so we expect 0.5 mV to 3.3 mV in all.

Clock coupling onto the refresh bottom plates does not cancel. A capacitance C\ :sub:`c` from phi2 to ``cr_bp`` alone moves the output common mode by up to 3.3 V × C\ :sub:`c`/(2 C\ :sub:`r`), 3.4 mV per fF. We ask the layout to keep that coupling below 0.5 fF and equal on both sides.

Bench
-----

``python3 -m goplas.benches.ota`` is the command bench of ``signoff/lpf5.toml``. It runs once per corner with signoff's header and netlist and works in ``$SIGNOFF_DIR``. It writes its own ``.spiceinit`` there with the kit's OSDI models and one ngspice thread. The sources are ideal and drive only the cell's ports, with ``vcm`` at 1.65 V. The filter's own bias generator feeds ``ibias``: the extracted ``lpf5_bias`` (its schematic netlist in the comparison runs) sinks the pin's current from its output ``ib1``. It has a supply source of its own, so that the bench's supply current is the OTA's alone, and its four other outputs sink their current from that source. The OTA therefore runs at the bias generator's current at each corner, 1.000 µA at tt, 1.208 µA at slow_hot and 0.675 µA at fast_cold (see the bias generator note).

Loads
~~~~~

Each output carries a capacitor to ``vss`` equal to what an integrator's OTA drives in one phase. The bench works it out at the corner's capacitor corner from the design record (``sizing.integrators``, the branches and phases of ``integrators``, and the 2 pF output load of the specification) and from the five arrays that ``signoff extract`` writes to ``build/extracted``. In a phase, the OTA of integrator k carries

- every branch capacitor that samples it in that phase, with the wiring of its plate on that side,
- its integrating capacitor in series with its virtual ground, which holds its own branch capacitors and their shared plate on its transfer phase and only its wiring on the other phase,
- all wiring of its array's output net, mostly the bottom plate of the integrating capacitor,
- the filter's 2 pF load if it is integrator 5.

Every wiring capacitance counts as one to ground, and the two halves are averaged. The record and the arrays at commit 1d13669 give these loads in pF.

.. list-table::
   :header-rows: 1

   * - integrator
     - phi1, typ
     - phi2, typ
   * - 1
     - 1.357
     - 6.057
   * - 2
     - 2.594
     - 3.471
   * - 3
     - 0.677
     - 4.774
   * - 4
     - 2.144
     - 3.156
   * - 5
     - 3.229
     - 6.793

The lightest real load is integrator 3 on phi1, which nothing samples, so its OTA only holds its output (0.677 pF at every corner, nearly all wiring). The heaviest is integrator 5 on phi2, with the output load, three branches and its integrating capacitor in series with its virtual ground (6.793 pF at typ, 6.362 pF at bcs, 7.224 pF at wcs). The bench fails if the record or any array netlist is missing or garbled, so ``make extracted`` has to run before sign-off, as it does in ``make test``.

Static state of the common-mode loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``cmfb`` net floats at DC, so a plain operating point of the cell has no solution. For the AC response and the noise, the bench holds the loop in a static state through the clock ports alone. phi1 is high, so the refresh capacitors sit between ``vcm`` and ``vbn``. phi2 is held at 1.9 V and phi2b at 3.3 V. That closes MS4 and MS8, whose channels sit near ``vbn`` (0.8 V), and ties ``cmfb`` to ``vbn``, while the transmission gates to the outputs stay open (MS3 sees 0.25 V of gate drive against a 0.85 V to 0.93 V threshold, and its conductance stays below 0.5 pS at all three corners). The output common mode is then held by two equal currents into the output ports, 1 mS times the common-mode error, which the differential signal does not see. The bench checks that ``cmfb`` is within 1 mV of ``vbn``, the output common mode within 1 mV of ``vcm``, and that these currents stay below 0.2 µA a side (23 nA to 60 nA on the extracted netlist), or it fails. No source touches an inner node.

In this state a servo with a 10\ :sup:`12` s time constant sets the differential input at DC and is open at every AC frequency, so an offset cannot rail the outputs. The AC sweep runs from 1 mHz to 1 GHz at 20 points a decade with the lightest real load. The DC gain is read at 1 mHz. The UGF is the first 0 dB crossing, interpolated in log frequency, and the phase margin is the least of 180° plus the phase over all crossings. With phi1 closed the outputs carry less capacitance than on phi2, so this is the lower margin of the two phases. A .noise run of the same deck, from 10 Hz to 1 kHz at 20 points a decade, gives the input-referred noise, integrated by ngspice (``inoise_total``), referred to the differential input.

Switched-capacitor loop
~~~~~~~~~~~~~~~~~~~~~~~

The transients run the clocks and their complements with 10 µs periods. phi1 starts high, falls at 4.75 µs and rises again at 10 µs. phi2 rises at 5.0 µs and falls at 9.75 µs. The edges take 10 ns, which leaves 240 ns between one clock reaching 0 V and the other starting to rise. Each transient starts with ``cmfb`` at its value in the static state. That is an initial condition, released at t = 0, and the loop then settles on its own for 30 periods.

The swing is measured at the heaviest real load in two transients, one towards each rail. After the 30 periods at balance, the differential output walks a staircase of one level a period, in steps of 0.1 V up to 1.6 V and of 20 mV from there to 2.8 V. A behavioural source sets the differential input to 10\ :sup:`6` times the level minus ``outp`` − ``outn``, which is unity feedback around the OTA, so the output settles within the period. Each step starts 100 ns into phi1, and the outputs and the input are sampled 20 ns before phi2 starts to fall. The swing ends at the last sample before the incremental gain (change of output over change of input between two samples) falls below 70 dB, or before the output common mode leaves ``vcm`` by more than 20 mV. The side that ends first sets each figure.

The common-mode error is sampled at the same instant and averaged over the last five periods at balance, and the five periods before must agree within 1 mV, or the run fails as not settled. The bench reads it in both swing transients and in a third transient of 30 periods at the lightest load, and reports the largest magnitude. The supply current is the mean over the last ten periods of that third transient. The transients take a print step of 100 ns, which also caps the time step.

The post-processing fails, and the command exits with 1, on any ngspice error line, a missing or garbled output file, a NaN, a gain that never crosses 0 dB, a low-frequency phase more than 10° from 0 (an inverted or unbalanced amplifier), a gain that is not flat to 0.1 dB between the two lowest frequencies, a gain below 70 dB or a common mode off by more than 20 mV at balance in a staircase, an unsettled common mode, or a static state outside its limits. ``tests/test_bench_ota.py`` covers each of these and a case on each side of every limit.

The bench prints these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - limit
     - measured
   * - ``dc_gain_db``
     - dB
     - at least 70
     - static state, lightest load
   * - ``phase_margin_deg``
     - deg
     - at least 60
     - static state, lightest load
   * - ``noise_uvrms``
     - µV
     - at most 7.5, input-referred, 10 Hz to 1 kHz
     - static state
   * - ``swing_low_v``
     - V
     - at most 0.6
     - loop running, heaviest load
   * - ``swing_high_v``
     - V
     - at least 2.7
     - loop running, heaviest load
   * - ``cm_error_mv``
     - mV
     - at most 20, magnitude
     - loop running, worse of both loads
   * - ``ugf_hz``
     - Hz
     - printed
     - static state, lightest load
   * - ``idd_ua``
     - µA
     - printed
     - loop running
   * - ``load_light_pf``, ``load_heavy_pf``
     - pF
     - printed
     - record and arrays

Results
-------

The extracted results were made by ``signoff run signoff/lpf5.toml -v`` at commit 1d13669, on ``build/gds/ota.gds`` from ``make`` and the arrays from ``signoff extract signoff/lpf5.toml`` at the same commit. The lightest load is 0.677 pF at every corner and the heaviest 6.793, 6.362 and 7.224 pF at tt, slow_hot and fast_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - UGF (kHz)
     - phase margin (°)
     - noise (µV rms)
     - swing (V)
     - CM error (mV)
     - I\ :sub:`DD` (µA)
   * - tt
     - 92.65
     - 4294
     - 80.4
     - 17.6
     - 0.437 to 2.870
     - 4.49
     - 10.01
   * - slow_hot
     - 91.95
     - 3548
     - 81.2
     - 21.9
     - 0.519 to 2.779
     - 3.83
     - 10.01
   * - fast_cold
     - 93.14
     - 4963
     - 79.3
     - 14.3
     - 0.387 to 2.920
     - 4.70
     - 10.02

The schematic results were made by ``signoff sim signoff/lpf5.toml ota --schematic --corner tt,slow_hot,fast_cold`` at the same commit.

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - UGF (kHz)
     - phase margin (°)
     - noise (µV rms)
     - swing (V)
     - CM error (mV)
     - I\ :sub:`DD` (µA)
   * - tt, 27 °C
     - 92.65
     - 4434
     - 81.1
     - 17.6
     - 0.432 to 2.871
     - 3.05
     - 10.01
   * - slow_hot, ss, 125 °C
     - 91.95
     - 3668
     - 81.9
     - 21.9
     - 0.521 to 2.781
     - 2.38
     - 10.01
   * - fast_cold, ff, −40 °C
     - 93.14
     - 5120
     - 80.0
     - 14.3
     - 0.392 to 2.912
     - 3.36
     - 10.02

Every row is met at every corner on both netlists except ``ota_noise``, which the first cut misses by a factor of 1.9 to 2.9 (21.9 µV at slow_hot against 7.5 µV). The gm/ID sizing of step 3 sets the input area and the gm of the sinks and loads for it, and the row stands on the pending list until then. The swing rows hold with the loop running, 0.52 V and 2.78 V at slow_hot against 0.6 V and 2.7 V. Extraction adds capacitance only, so DC gain and noise do not change, while the common-mode error grows by about 1.4 mV from clock coupling and the swing ends move by less than one step of the staircase (10 mV a side). The clock coupling onto the refresh bottom plates is 0.47 fF from phi2 on each side, and phi2b couples 2.0 fF onto each output and 0.76 fF onto each refresh top plate, equal on both sides within 0.03 fF.

With single NMOS switches to the outputs, as in the first cut, the same swing transients read 0.95 V to 2.35 V at tt on the schematic. At a 2.1 V differential output the low side is pinned at 0.85 V and the common mode is 249 mV above ``vcm``. The test ``test_nmos_switches_fail_the_swing`` of ``tests/test_bench_ota.py`` runs that case at commit 1d13669 and holds it outside both swing rows.

Comparisons
-----------

Each figure was compared at tt on the schematic with the hand calculation above or with a second simulation. ``python3 -m goplas.benches.ota --compare build/ota_compare`` at commit 1d13669 runs them, and ``tests/test_bench_ota.py`` holds the same comparisons with the tolerances in the last column. The comparison needs the arrays of ``build/extracted`` for its loads, so its tests run in ``make extracted``.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - hand calculation
     - second simulation
     - test tolerance
   * - DC gain
     - 92.65 dB
     - 92.2 dB (unit devices), 90.6 dB (devices in the circuit)
     - 92.65 dB, slope of a DC sweep through balance in the static state, same sign
     - 0.5 dB to the sweep, 3 dB to the hand value
   * - UGF
     - 4.43 MHz
     - 4.42 MHz
     - −1.54 dB at 4.43 MHz, tone with the clocks running, −1.39 dB expected
     - 1 dB
   * - phase margin
     - 81.1°
     - 73.5° (bound), 78°
     - 82.0°, phase of the same tone
     - 2°
   * - noise
     - 17.55 µV
     - 17.05 µV, each device's own gate noise
     - none
     - 25%
   * - CM error
     - +3.05 mV
     - +0.5 mV to +3.3 mV
     - +13.00 mV with the cell's ``vcm`` 10 mV above the bench's, +13.03 mV expected
     - 1 mV
   * - swing
     - 0.432 V to 2.871 V
     - 0.429 V to 2.917 V
     - none
     - 0.15 V
   * - I\ :sub:`DD`
     - 10.01 µA
     - 10 µA
     - none
     - 0.5 µA

The tone runs with both clocks. On phi2 a refresh capacitor joins each output, and near the UGF the gain goes as one over the capacitance. At the lightest load that is 1.17 pF on phi1 and 1.66 pF on phi2, and the tone, half its time in each phase, should read the mean of the two gains, 1.39 dB below the AC value. In the ``vcm`` shift run the cell's reference moves while the bench still measures against 1.65 V, so a swapped sign or a factor of 2 in the common-mode measurement would show as an error of 10 mV or more. A factor of 2 in the noise figure lies well outside 25%, and so does a factor of 2 in power (1.41 in rms). The swing staircase holds the output common mode near ``vcm``, so both outputs reach their ends together and the side that fails first sets both. Here the low side does, and the hand value for the high end is 0.05 V beyond the bench's.

The bench also compares its figures with the former open-loop bench, which drove ``cmfb`` from an ideal source with ``vbn`` + 10 × (output common mode − ``vcm``). These are labelled comparisons and no row holds them. The tests hold them within the last column.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - ideal source on ``cmfb``
     - test tolerance
   * - DC gain
     - 92.65 dB
     - 92.29 dB
     - 0.5 dB
   * - phase margin
     - 81.1°
     - 81.3°
     - 2°
   * - swing, DC sweep at the heaviest load
     - 0.432 V to 2.871 V
     - 0.433 V to 2.867 V
     - 0.05 V

The static state holds ``cmfb`` at ``vbn``, while the running loop settles it 1.9 mV above, so the output branches carry the 44 nA of the port currents. That moves the DC gain by 0.36 dB against the ideal source.

Run time
--------

At tt on the extracted netlist the two swing transients (212 periods in all) took 25.2 s of ngspice transient analysis time and the third transient 2.3 s, in the ``signoff run`` above with three corners at once. The whole sign-off spec check of the OTA took 42 s. That is 4.2 ms per schematic device and period (28 devices). The transients run at a print step of 100 ns, where the former bench used 20 ns.
