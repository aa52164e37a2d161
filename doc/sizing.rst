OTA sizing
==========

The OTA of every integrator is the folded cascode of the OTA note, a PMOS input pair with NMOS folding sinks, NMOS and PMOS cascodes, PMOS loads and a switched-capacitor common-mode loop. The ``ota`` stage of ``goplas design`` (``goplas.ota_sizing``) sizes it by gm/ID from the committed tables of the gm/ID note and writes every device into ``ota`` in the design record. ``cells/write_ota.py`` types the schematic and symbol out of that object, so ``cells/ota.sch`` carries no size that the stage did not write, and the layout generator draws from the netlist that xschem makes of it.

Unless a line says otherwise, figures of the record come from ``.venv/bin/python -m goplas.cli design designs/lpf5.toml`` at commit 93ffd60, and figures of simulations name their command and commit.

Method
------

The stage works in four steps.

1. **Loads.** For each integrator and each phase it collects, at each capacitor corner, the branch capacitors of every integrator that samples this output on that phase, the 2 pF filter load on integrator 5, the integrating capacitor in series with everything on the virtual ground (the integrator's own branch capacitors on its transfer phase), and the wiring of the arrays. The wiring is taken as the largest of each kind in the extracted arrays of the capacitor note (Parasitic coupling): 0.35 pF on each output, 0.1 pF on each virtual ground and 0.05 pF on each switched plate. Each integrator's full-scale step is the largest charge transfer it makes, every branch at its source's full-scale peak with the signs aligned (see Settling below). The feedback factor is β = C\ :sub:`I`/(C\ :sub:`I` + C\ :sub:`vg`), where C\ :sub:`vg` includes the input pair's own gate capacitance. Both loop capacitors of the common-mode loop sit on each output for settling (phi2), and only the sense capacitor for the open-loop figures.
2. **Devices.** Every device is chosen by its L and its gm/ID at slow_hot, and its width follows from the tables' current density at that point. Mirror ratios are whole fingers of one unit: the ``ibias`` diode MPB has two fingers, so a PMOS finger carries 0.5 µA, and the ``vbn`` diode MNBN has two fingers of the sink's finger, so the sinks sit at the reference's current density and ``cmfb`` stays near ``vbn``. The cascode bias diodes MNBN2 and MPBP2 are sized at tt from the tables' V\ :sub:`GS` so that the folding node and the load's drain sit 0.1 V above their VDsat, with 80 mV added for the cascodes' body effect.
3. **Figures at every corner.** The fixed sizes and currents are looked up again at tt, slow_hot and fast_cold by inverting the tables' current density, which gives each device's gm/ID, VDsat, gm/gds, Cgg and noise densities at that corner. Settling, gain, phase margin, swing and noise follow from the hand calculations below.
4. **Search.** The tail runs from 2 µA to 20 µA in 1 µA steps, the input pair over L = 1, 2, 4 and 8 µm and the sinks over 2, 4 and 8 µm. The stage keeps the candidate of least supply current, then least gate area, that meets every target at its worst corner. If none does, it keeps the one with the fewest misses, and ``goplas check`` fails on the record.

Settling is judged at the worst of the three locked corners, each with its own capacitor corner (typ, bcs and wcs). At each corner every device current is the sized one times the bias generator's predicted output there over its 1 µA design current (``ota.bias_ratio``), which is 1.000 at tt, 1.208 at slow_hot and 0.675 at fast_cold (see the bias generator note). The sizes themselves are chosen at the design current.

Targets
-------

.. list-table::
   :header-rows: 1

   * - target
     - limit
     - where the stage judges it
   * - settling of each integrator's full-scale transfer, with the kick, to 0.05% of its step
     - the shortest phase at 40% duty less the 200 ns gap, at most 35% of the period
     - worst integrator on its transfer phase, worst corner
   * - input-referred noise, 10 Hz to 1 kHz
     - 7.5 µVrms (design review R18)
     - slow_hot
   * - DC gain
     - at least 70 dB
     - least corner
   * - phase margin
     - at least 60°
     - lightest real load, least corner
   * - swing on each side
     - 0.6 V to 2.7 V
     - VDsat sums, worst corner
   * - output branch
     - at least 1.25 times half the tail
     - sizes

The window comes from the clock period T in the specification. It is the shorter of 0.4 T − 200 ns and 0.35 T, which is the plan's 3.5 µs at 100 kHz, the same window that the switch stage holds its switches to there.

Tables and their limits
-----------------------

The stage reads ``goplas/data/gmid/sg13_hv_nmos_<corner>.csv`` and ``sg13_hv_pmos_<corner>.csv`` for tt, slow_hot and fast_cold, whose first lines (copied into ``ota.tables``) name ``python -m goplas.gmid generate --jobs 4`` at 0d22be3. Three limits of the tables shape the sizing.

- The body is on the source. The input pair (source near 2.55 V, body on ``vdd``) and the cascodes carry body effect that the tables do not. gm/ID at a given current density barely moves with it, as the operating points below show, but V\ :sub:`GS` does, which is why the cascode bias adds 80 mV.
- \|VDS\| is 1 V. Sinks and loads run near 0.35 V, where gm/gds is about a fifth of the tables' figure (the first cut's MNS1 read 73 at 0.3 V against 365 at 1 V), so the gain calculation takes their gds at five times the table's.
- The largest gm/ID at slow_hot is 20.1 to 20.9 /V for the NMOS and 17.8 to 18.7 /V for the PMOS. The input pair is therefore sized at 15 /V at slow_hot, which gives about 20 /V at tt and 25 /V at fast_cold for the same device and current.

Chosen sizes
------------

.. list-table::
   :header-rows: 1

   * - instance
     - role
     - W/L (µm), ng
     - current
     - gm/ID at tt, slow_hot, fast_cold (1/V)
     - reason
   * - MP1, MP2
     - input pair
     - 271.88/4, 28
     - 2.5 µA each
     - 20.0, 14.6, 27.0
     - near weak inversion for gm per current; L = 4 µm is the shortest whose gate area (1088 µm²) meets the noise target with the sinks below
   * - MPT
     - tail
     - 32.5/8, 10
     - 5 µA
     - 6.2, 4.6, 8.8
     - the least tail that meets noise with the areas that the search allows; settling alone needs 4 µA
   * - MPL1, MPL2
     - PMOS loads
     - 22.75/8, 7
     - 3.5 µA each
     - 6.2, 4.6, 8.8
     - 1.25 times half the tail, so that each output both sources and sinks the slew current; long L and low gm/ID for flicker noise and output resistance
   * - MPC1, MPC2
     - PMOS cascodes
     - 28.74/1, 3
     - 3.5 µA each
     - 15.4, 11.4, 21.0
     - low VDsat for swing at L = 1 µm, so the cascode node stays above 60 MHz
   * - MNC1, MNC2
     - NMOS cascodes
     - 7.31/1, 1
     - 3.5 µA each
     - 15.0, 11.3, 19.9
     - low VDsat for swing and a small folding-node capacitance for phase margin
   * - MNS1, MNS2
     - folding sinks
     - 25.92/8, 12
     - 6 µA each
     - 8.6, 6.5, 11.3
     - carry half the tail plus the output branch; gm/ID 7 at the design current keeps VDsat at 0.26 V at slow_hot for the low swing end, L = 8 µm gives the largest gate area for flicker noise
   * - MPB, MPBN, MPBN2
     - ``ibias`` diode and bias branches
     - 6.5/8, 2
     - 1 µA each
     - 6.2, 4.6, 8.8
     - two fingers of the PMOS unit
   * - MNBN, MNBP2
     - ``vbn`` diode, ``vbp2`` branch
     - 4.32/8, 2
     - 1 µA each
     - 8.6, 6.5, 11.3
     - two fingers of the sink's finger, the sinks' current density
   * - MNBN2
     - ``vbn2`` diode
     - 0.73/8, 1
     - 1 µA
     - 4.2, 3.1, 5.8
     - V\ :sub:`GS` of 1.066 V at tt, which puts the folding node at 0.30 V
   * - MPBP2
     - ``vbp2`` diode
     - 3.09/8, 1
     - 1 µA
     - 4.4, 3.3, 6.3
     - ``vbp2`` at 2.205 V at tt, which puts the load's drain 0.33 V below ``vdd``
   * - MS1 to MS8, MPS3, MPS7
     - common-mode loop switches
     - NMOS 0.3/0.45, PMOS 0.3/0.4
     - none
     - 
     - the switch stage's sizes (``switches.common_mode``), 0.15 µm wide, drawn at the OTA layout's least contacted finger of 0.3 µm
   * - CS1, CS2, CR1, CR2
     - sense and refresh capacitors
     - 18 × 18 µm cap_cmim
     - none
     - 
     - the first cut's loop, which the switch stage reads for its loads

The supply current is 1 µA in MPB, 5 µA in the tail, 2 × 3.5 µA in the output branches and 3 × 1 µA in the bias branches, 16 µA an OTA and 80 µA for the five. Sized each for its own integrator, the five OTAs also take 16 µA each, because the noise target and not the load sets the current. The stage keeps one OTA for all five (``ota.options``), so that one layout and one sign-off cover every integrator.

The design review R18 asks for sinks and loads at no more than 0.3 times the input gm. At slow_hot the sinks run at 1.07 and the loads at 0.44 times the input gm, and the record keeps both ratios as informative rows that do not gate. The two aims can't both hold in this topology. The sinks carry at least the tail current, so their gm is at least 2 (gm/ID)\ :sub:`sink`/(gm/ID)\ :sub:`in` times the input gm, and 0.3 would need a sink gm/ID of 0.15 × 15 = 2.3 /V. There the sinks' VDsat is above 0.5 V, and the low swing end would be above 0.75 V against 0.6 V. The stage meets the noise target by gate area instead: 207 µm² for each sink, 182 µm² for each load and 1088 µm² for each input device.

Hand calculations
-----------------

Every figure below is in ``ota.hand`` and ``ota.predicted``.

**Settling.** The step of an integrator is the largest charge transfer that the filter makes through it. Every branch carries its source's full-scale peak, 0.5 V a side from the filter input and 0.25 V a side from an integrator output (dynamic-range scaling, switch stage's ``source_peaks``), with the signs aligned, so one side's output moves Σ C\ :sub:`b` V\ :sub:`peak,b`/C\ :sub:`I`. That is 73.15, 19.02, 16.64, 20.61 and 52.71 mV for integrators 1 to 5, at every capacitor corner because the ratios hold. When the plates step, the virtual ground jumps, and before the OTA answers the output follows it through C\ :sub:`I` by C\ :sub:`I`\ :sup:`2`/((C\ :sub:`I` + C\ :sub:`L`) C\ :sub:`vg` + C\ :sub:`I` C\ :sub:`L`) of the step in the wrong direction, where C\ :sub:`vg` holds everything on the virtual ground but C\ :sub:`I` and C\ :sub:`L` everything on the output. The OTA slews back over this kick as well, so the distance slewed is the step times (1 + kick), and the error band stays 0.05% of the step.

Integrator 1 on phi2 at fast_cold is the worst, because the bias generator gives only 0.675 times its design current there and the capacitors are at wcs. Its output carries 8.949 pF in all (sampling capacitors, wiring, both loop capacitors and the integrating capacitor in series with the virtual ground), with β = 0.728, which the input pair's 2.36 pF of gate capacitance lowers. The tail carries 5 µA × 0.675 = 3.38 µA, so with gm\ :sub:`in` = 45.6 µS the slew rate is 1.69 µA/8.949 pF = 0.189 V/µs and τ = C/(β gm) = 269.4 ns. The kick is 1.531, so the output travels 73.14 mV × 2.531 = 185.1 mV. The pair leaves slewing when the error is SR·τ = 50.8 mV, so slewing takes (185.1 − 50.8) mV/0.189 V/µs = 0.712 µs and linear settling τ ln(50.8 mV/36.6 µV) = 1.950 µs, 2.662 µs in all against 3.5 µs. Integrator 5 follows with 2.592 µs. At tt the worst is integrator 5 with 2.190 µs and at slow_hot integrator 5 with 2.335 µs.

With these steps linear settling takes most of the time, and the least tail that settles within the window at every corner is 4 µA (2.87 µs). The noise target needs 5 µA (Chosen sizes), so the settling target does not bind the search.

**Noise.** Each device's gate-referred density is the table's flicker figure over W·L, integrated over the band with the models' exponent (1 for the NMOS, 1.15 for the PMOS), plus the thermal figure over gm, and it reaches the input through (gm/gm\ :sub:`in`)². Both halves add. At slow_hot, where the bias gives 1.208 µA, the input pair gives 1.72 µV of flicker and 0.93 µV thermal, the sinks 6.20 µV and 0.95 µV, and the loads 3.06 µV and 0.66 µV, 7.27 µVrms in all. The cascodes are left out, because their noise current circulates within their own branch.

**DC gain.** At tt, R\ :sub:`n` = (gm/gds)\ :sub:`MNC1`/(gds\ :sub:`MNS1` + gds\ :sub:`MP1`) = 324 MΩ and R\ :sub:`p` = (gm/gds)\ :sub:`MPC1`/gds\ :sub:`MPL1` = 21.6 GΩ, so A\ :sub:`0` = gm\ :sub:`in` (R\ :sub:`n` ‖ R\ :sub:`p`) = 84.0 dB. The least corner is slow_hot with 83.3 dB.

**Phase margin.** The lightest real load is integrator 3 on phi1, 3.149 pF at tt with the sense capacitor, most of it the integrating capacitor in series with the virtual ground and the input pair's gate capacitance. The UGF is gm\ :sub:`in`/(2π C) = 2.52 MHz. The folding node holds MNC1's gate capacitance and about 1 fF/µm of junction and wiring on the sink, input and cascode widths, 328 fF, so its pole is at 25.5 MHz, and the PMOS cascode node (132 fF) puts one at 65.1 MHz. PM = 90° − atan(2.52/25.5) − atan(2.52/65.1) = 82.1°, and the least corner is fast_cold with 82.0°.

**Swing.** The low end is VDsat\ :sub:`MNS1` + 0.1 V + VDsat\ :sub:`MNC1` and the high end 3.3 V − (VDsat\ :sub:`MPL1` + 0.1 V + VDsat\ :sub:`MPC1`): 0.438 V to 2.850 V at tt, 0.532 V to 2.743 V at slow_hot and 0.363 V to 2.939 V at fast_cold.

Hand calculations against simulation
------------------------------------

``.venv/bin/python -m goplas.ota_sizing compare build/lpf5/design.json --corner CORNER`` runs the schematic (``build/spice/ota.spice``) in ngspice with the locked corner's models, and ``--netlist build/extracted/ota.spice`` runs the netlist that ``signoff extract signoff/lpf5.toml ota`` writes. It solves the operating point and a ``.noise`` run from the differential input, with phi1 held closed and an ideal common-mode loop on ``cmfb``, and it runs the worst integrator's full-scale transfer as a capacitive amplifier, its integrating and branch capacitors around the cell and its sampling capacitors and load on the outputs. The figures below were made at commit 93ffd60, the operating points and noise with the bias generator's predicted current at each corner in the ``ibias`` source.

.. list-table:: Operating points at slow_hot, schematic (stage, ngspice)
   :header-rows: 1

   * - device
     - gm/ID (1/V)
     - VDsat (V)
     - I\ :sub:`D` (µA)
   * - MP1
     - 14.56, 15.57
     - 0.145, 0.147
     - 3.019, 3.017
   * - MPT
     - 4.60, 4.64
     - 0.296, 0.294
     - 6.038, 6.033
   * - MPL1
     - 4.60, 4.61
     - 0.296, 0.294
     - 4.227, 4.208
   * - MPC1
     - 11.41, 11.76
     - 0.161, 0.163
     - 4.227, 4.208
   * - MNC1
     - 11.31, 11.71
     - 0.176, 0.178
     - 4.227, 4.208
   * - MNS1
     - 6.51, 6.35
     - 0.256, 0.261
     - 7.246, 7.227

The input pair reads 7% more gm/ID than the table at the same current density, which is the body effect that the table leaves out. The folding node sits at 0.422 V at slow_hot and 0.329 V at tt against the 0.30 V that the bias aims at.

The noise agrees within 6%, and the stage is on the safe side at every corner.

.. list-table:: Input-referred noise, 10 Hz to 1 kHz (µVrms)
   :header-rows: 1

   * - corner
     - stage
     - schematic
     - extracted
   * - tt
     - 5.62
     - 5.40
     - 5.40
   * - slow_hot
     - 7.27
     - 6.85
     - 6.85
   * - fast_cold
     - 4.53
     - 4.39
     - 4.39

The settling run drives the worst integrator's branch capacitors as one capacitor from an ideal step, so it has no switch in the loop. Its hand column is the stage's own calculation with the kick (``transfer_settling()``), with the cell's sense capacitor as the only loop capacitor on the output, as in the deck. The stage column is the record's figure, with both loop capacitors.

.. list-table:: Full-scale transfer of the worst integrator, to 0.05% of the step (µs)
   :header-rows: 1

   * - corner
     - integrator, step a side
     - kick
     - stage
     - hand
     - schematic
     - extracted
   * - tt
     - 5, 52.71 mV
     - 1.301
     - 2.190
     - 2.088
     - 1.981
     - 2.034
   * - slow_hot
     - 5, 52.71 mV
     - 1.222
     - 2.335
     - 2.215
     - 2.023
     - 2.083
   * - fast_cold
     - 1, 73.14 mV
     - 1.619
     - 2.662
     - 2.549
     - 2.484
     - 2.540

The hand figures agree with ngspice within 10%, and on the safe side. In the settling bench, where the switches are in the loop, the same transfer takes 2.43 to 2.88 µs on the extracted netlists (settling note), 8 to 13% over the stage's figure and still 0.6 µs inside the window.

``tests/test_ota_sizing.py`` holds, at tt on the schematic, the noise and the full-scale transfer within 10% of the hand figures and every device's current within 2% and gm/ID within 10%.

Sign-off results
----------------

``signoff run signoff/lpf5.toml --only drc,lvs,pex,spec,rebuilt -v`` runs the OTA bench of the OTA note on the extracted cell at every locked corner. Its open-loop figures are at the lightest real load and its swing and common-mode error at the heaviest, both read from the extracted arrays, so ``signoff extract signoff/lpf5.toml lpf5_caps1 lpf5_caps2 lpf5_caps3 lpf5_caps4 lpf5_caps5`` runs first.

The figures below are from that command's parts, on ``build/gds/ota.gds`` as ``make`` draws it: ``signoff run signoff/lpf5.toml --only drc,lvs,pex,rebuilt -v`` at commit 93ffd60, then ``signoff extract signoff/lpf5.toml ota`` and ``signoff sim signoff/lpf5.toml ota --corner <corner>`` at each corner at commit 06f8ee3, where the bias generator feeds the OTA bench's ``ibias``. DRC passes except the kit's MIM.gR rule, which sums the MIM of all cells in one GDS and is on the pending list as a tool row. LVS matches 32 devices and 12 ports, PEX extracts 1797 fF of wiring, and the ``[[rebuilt]]`` entries hold ``cells/ota.sch`` and ``cells/ota.sym`` equal to what the script writes from the record.

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - UGF (MHz)
     - phase margin (°)
     - noise (µVrms)
     - swing (V)
     - CM error (mV)
     - I\ :sub:`DD` (µA)
   * - tt
     - 87.7
     - 6.19
     - 65.7
     - 5.42
     - 0.490 to 2.825
     - 11.0
     - 15.99
   * - slow_hot
     - 87.9
     - 5.76
     - 66.2
     - 6.89
     - 0.590 to 2.725
     - 9.4
     - 19.31
   * - fast_cold
     - 87.2
     - 5.39
     - 67.0
     - 4.40
     - 0.431 to 2.885
     - 12.2
     - 10.79

Every OTA row is met at every corner: ``ota_dc_gain`` (at least 70 dB), ``ota_phase_margin`` (at least 60°), ``ota_cm_error`` (at most 20 mV), ``ota_swing_low`` (at most 0.6 V), ``ota_swing_high`` (at least 2.7 V) and ``ota_noise`` (at most 7.5 µV). The least room is in the swing at slow_hot, where the bias generator's 1.208 µA raises every VDsat: 10 mV at the low end and 25 mV at the high end. The bench's lightest load is 0.677 pF, because the bench counts the cell's own sense capacitor as part of the cell and reads the wiring from the extracted arrays, while the stage's lightest load of 3.15 pF carries the integrating capacitor in series with the input pair's 2.4 pF of gate capacitance. The bench's UGF is therefore 2.3 to 2.6 times the stage's, and its phase margin of 65.7 to 67.0° lies well below the stage's 82°. The bench's gain is 3 to 4 dB above the hand value, which takes the sinks' and loads' gds at five times the table's. The swing ends lie within 0.05 V of the VDsat sums at every corner.

Attempts
--------

Each attempt is a run of the stage, ``make`` and the sign-off command above. No size was typed by hand in any of them.

.. list-table::
   :header-rows: 1

   * - attempt
     - commit
     - what changed
     - figures on the extracted cell
   * - 1
     - 478db62
     - first run of the stage; the loop switches still at the first cut's sizes; the bench of that commit (5 pF load, swing with an ideal common-mode source)
     - gain 87.2 to 87.9 dB, phase margin 87.3° to 87.8°, CM error 3.8 to 4.1 mV, swing 0.43 to 0.55 V and 2.75 to 2.87 V; every row then defined met
   * - 2
     - 904e1ae
     - the loop switches from the switch stage; the bench at the real loads with the loop running, and the noise row
     - gain, phase margin, CM error (3.1 to 3.7 mV) and noise (4.24 to 6.96 µV) met; swing 0.97 to 1.07 V and 2.27 to 2.37 V, both swing rows missed
   * - 3
     - 5086de5
     - no size changed; the layout generator places the loop tracks as one block
     - every row met: gain 87.2 to 88.1 dB, phase margin 78.8° to 80.6°, CM error 10.4 to 12.6 mV, noise 4.24 to 6.96 µV, swing 0.44 to 0.56 V and 2.76 to 2.88 V
   * - 4
     - 93ffd60
     - the settling target is each integrator's full-scale transfer with the kick in place of a 0.5 V step without it; the tail falls from 6 µA to 5 µA and the input pair moves from L = 2 µm to 4 µm for noise
     - every row met (table above), phase margin 65.7° to 67.0°

In attempt 2 the schematic met both swing rows in the same bench (0.560 V and 2.740 V at slow_hot, from ``python3 -m goplas.benches.ota`` with the ``SIGNOFF_*`` variables set to the schematic netlist), so the miss came from the layout. With the loop running, the output common mode at the end of phi2 fell by about 12 mV for every volt of differential output and left the 20 mV band near ±0.4 V a side. The extracted cell had 14.7 fF from ``cr_tp`` to ``cmfb`` and 26.3 fF from ``cr_tp`` to ``cr_bn``, against 2.4 fF and 0.1 fF for ``cr_tn``, because the channel had placed ``cr_tp`` next to the bottom plates and ``cr_tn`` three tracks away. A top plate carries its output on phi2, so each phi2 put a charge proportional to the output of one side only onto the ``cmfb`` side. The larger devices of the sizing made the channel longer than in the first cut, which turned a small difference into tens of femtofarads. Attempt 3 places ``cr_tp``, ``vbn``, ``cr_bp``, ``cmfb``, ``cr_bn``, ``vbn2`` and ``cr_tn`` as one block, which leaves 2.33 fF and 2.48 fF from the two top plates to ``cmfb``. The common-mode error at balance rose from about 3.5 mV to 10 to 13 mV, because ``cr_tp`` now lies two tracks from ``phi2`` (13.4 fF). It is within its 20 mV row, and a layout that also keeps the top plates equally far from the clocks would win back most of it.

Tests
-----

``tests/test_ota_sizing.py`` runs the stage on the lpf5 record and on a copy of the specification with a 4 µs clock period, whose 1.4 µs window raises the tail current in the schematic that ``cells/write_ota.py`` writes from 5 µA to 6 µA. It gives each target a case just past its limit and just inside it, the output branch a case just short of 1.25 times half the tail, and the worst-corner choice unequal figures in both orders. A missing or garbled record, table, clock period or ngspice print fails with a one-line message, and so does a record that the schematic writer can't use. A record whose stored flag disagrees with its figure fails ``goplas check``. The committed schematic and symbol must equal what the script writes from the record, as the ``[[rebuilt]]`` entries of ``signoff/lpf5.toml`` also hold.
