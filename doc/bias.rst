Bias generator
==============

The bias generator ``lpf5_bias`` makes the filter's own bias current. It is a beta-multiplier reference with one rppd resistor, a start-up circuit, and five NMOS outputs ``ib1`` to ``ib5``. Each output sinks the 1 µA reference current out of one OTA's ``ibias`` diode. The cell uses only sg13_hv_nmos, sg13_hv_pmos and rppd. Its schematic is ``cells/lpf5_bias.sch`` with the symbol ``cells/lpf5_bias.sym``, and ``cells/write_bias.py`` writes both from the ``bias`` object of the design record, as ``cells/write_ota.py`` does for the OTA.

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
     - ground, NMOS bodies and the rppd's substrate terminal
   * - ``ib1`` to ``ib5``
     - bias
     - NMOS drain, 1 µA sunk out of one OTA's ``ibias`` pin

Circuit
-------

MPA is a PMOS diode from ``vdd`` to ``vbp``. MPR has the same gate and four times the width, and its source reaches ``vdd`` through the resistor, so the loop settles where the drop across the resistor equals the difference of the two gate-source voltages. MNB is the NMOS diode on ``vbn`` in MPR's branch, and MNA copies it into MPA's branch, which closes the loop. The five outputs MNO1 to MNO5 are further copies of the mirror.

We chose a PMOS core because it puts the resistor at ``vdd``. MPR then sits in its own n-well tied to its source (``vr``), so the gm/ID tables, which hold the body on the source, apply to it without a body-effect correction. The NMOS mirror then gives outputs that sink, which is what an OTA's PMOS ``ibias`` diode needs. Note that the outputs copy MNA rather than the diode MNB. MNA's drain sits one PMOS VSG below ``vdd`` (2.54 V at tt), close to the drain of an output at an OTA's diode (2.35 V), while MNB's drain is at its own VGS (0.79 V). At L = 8 µm the remaining 0.2 V moves an output by about 0.2%.

The reference pair works in moderate inversion, at gm/ID 12 /V at tt. In strong inversion the current goes as 1/(µR²) and falls further at fast_cold, where µ is high and R is at wcs. In weak inversion the drop across R is only n·U\ :sub:`T`·ln K, a few tens of mV, so that a few mV of threshold mismatch between MPA and MPR moves the current by several percent. At gm/ID 12 the drop is about 95 mV.

Sizes
-----

Every size below is in ``bias.devices`` and ``bias.resistor`` of ``build/lpf5/design.json``, written by ``goplas design designs/lpf5.toml``.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (µm)
     - L (µm)
     - fingers
     - role
   * - MPA
     - sg13_hv_pmos
     - 16.42
     - 4
     - 2
     - reference diode
   * - MPR
     - sg13_hv_pmos
     - 65.68
     - 4
     - 8
     - degenerated device, K = 4, own n-well on ``vr``
   * - MNA, MNB
     - sg13_hv_nmos
     - 3.56
     - 8
     - 4
     - mirror, MNB is the diode
   * - MNO1 to MNO5
     - sg13_hv_nmos
     - 3.56
     - 8
     - 4
     - outputs ``ib1`` to ``ib5``
   * - MNI
     - sg13_hv_nmos
     - 0.5
     - 2
     - 1
     - start-up injector
   * - MNK
     - sg13_hv_nmos
     - 0.89
     - 8
     - 1
     - start-up sense, one finger of the mirror
   * - MPU1 to MPU4
     - sg13_hv_pmos
     - 0.3
     - 8
     - 1
     - start-up pull-up diodes, each in its own n-well at its source
   * - R1 to R10
     - rppd
     - 0.5
     - 18.79
     -
     - resistor segments in series from ``vdd`` to ``vr``, substrate on ``vss``

MPA's width is the tables' current density at gm/ID 12 and L = 4 µm at tt for 1 µA. The NMOS mirror runs at gm/ID 8 at L = 8 µm, and every copy has the same four fingers, so an output carries the current of MNA.

The resistor comes from the loop. By the tables at |VDS| 1 V, VSG\ :sub:`A` = 0.7603 V and VSG\ :sub:`R` = 0.6668 V at 1 µA, which gives R = (VSG\ :sub:`A` − VSG\ :sub:`R`)/I = 93.5 kΩ. The stage then solves the loop with each device at its own drain voltage, using the tables' gm/gds for the difference from 1 V. MNA carries about 2% more than MNB because its drain is 1.75 V higher, so the design current at the outputs needs 96.8 kΩ.

The kit's rppd model has 260 Ω/sq at typ (234 at bcs and 286 at wcs), a width that the model widens by 12 nm, and a head resistance of 35 Ω·µm/w at each end. We use w = 0.5 µm and split the resistor into segments of at most 20 µm. With 140 Ω of heads per segment, ten segments of l = (96.8 kΩ/10 − 140 Ω) × 0.512 µm/260 Ω = 18.79 µm give 96.82 kΩ, 367 squares in all. The body's temperature coefficients are 170 ppm/K and 0.4 ppm/K², and the heads' is −950 ppm/K, so the resistor is 108.38 kΩ at slow_hot (wcs, 125 °C) and 105.44 kΩ at fast_cold (wcs, −40 °C).

Predicted currents and band
---------------------------

At each locked corner the stage solves the same loop with that corner's tables and resistor value. The output current then follows from MNA's current at the drain voltage of an OTA's ``ibias`` diode, which the stage sizes as the OTA stage does (6.5 µm, L = 8 µm).

.. list-table::
   :header-rows: 1

   * - corner
     - R (kΩ)
     - MPA gm/ID (/V)
     - predicted output (µA)
     - ngspice .op (µA)
   * - tt (typ, 27 °C)
     - 96.82
     - 11.99
     - 1.0000
     - 1.0004
   * - slow_hot (ss, res wcs, 125 °C)
     - 108.38
     - 8.84
     - 1.2076
     - 1.2077
   * - fast_cold (ff, res wcs, −40 °C)
     - 105.44
     - 16.65
     - 0.6752
     - 0.6749

The ngspice column was made at commit bbf77cd by ``.venv/bin/python -m goplas.bias_sizing compare build/lpf5/design.json --corner CORNER``. It runs the schematic netlist ``build/spice/lpf5_bias.spice`` with the corner's MOS and resistor libraries and temperature, with each output into a PMOS diode of the OTA's MPB size, and reads every output's current. All five outputs agree with one another to the fourth digit, and with the stage within 0.06%.

The current falls by a third at fast_cold. At −40 °C and ff the reference pair moves toward weak inversion (gm/ID 16.6 /V), where the VSG difference grows only with the thermal voltage, and the resistor is at wcs. At slow_hot the pair is closer to strong inversion and µ is low, so the current rises by a fifth. The design review expected 0.5 to 0.7 of typical at fast_cold if the pair were in strong inversion, and moderate inversion gives 0.675.

The band of the ``bias_current`` row (``bias.band``) runs from −40% to +30% around 1 µA. It holds the predicted −32.5% and +20.8% with 5 points to spare on each side for the prediction's error, and its ends are rounded outward to 5%. The stage's checks fail if a predicted corner comes within 5 points of either end.

The OTA stage now scales every device current at a corner by the predicted output there over 1 µA. Its sizes did not change, but its worst settling corner moved from slow_hot to fast_cold, at 3.01 µs against the 3.5 µs window (see the sizing note).

Start-up
--------

A beta multiplier also balances with no current at all, with ``vbp`` near ``vdd`` and ``vbn`` at ``vss``. MNI pulls ``vbp`` toward ``vss`` while its gate ``su`` is high. That turns on MPA and MPR, MPR drives MNB, and ``vbn`` rises. Four PMOS diodes in series (MPU1 to MPU4) pull ``su`` up from ``vdd``, and MNK, one finger of the mirror, pulls it down once the loop conducts.

The release point is the loop current at which MNK sinks the whole current of the diode stack. MNK is one of MNB's four fingers, so that happens at four times the stack's current. With ``su`` near ``vss`` the four diodes share 3.3 V, 0.825 V each, and by the tables they carry 17.5 nA at tt and fast_cold and 24.5 nA at slow_hot. The release is then at 70 nA to 98 nA of loop current, at most a tenth of the design current. Below the operating point the loop already drives its own current up, so the release only has to come well before the operating point, and the stage holds it under a quarter of the design current. Above it MNK holds ``su`` at 10 to 14 mV, so MNI carries at most 0.002 nA.

The stack's current is the static current of the sense branch. The stage holds it under a tenth of one output's current. Note that the tables are drawn at W = 10 µm, and in ngspice the 0.3 µm diodes carry 1.4 to 1.7 times the tables' figure (25.2 nA at tt, 29.1 nA at slow_hot and 29.6 nA at fast_cold in the .op above), which is still 3% of an output.

The ``bias_startup`` row (``bias.startup_limit_s``, 100 µs from a supply ramp until every output is inside the band) and its bench are a separate part of the work on the bias generator.

Checks and tests
----------------

``goplas check`` judges the stage's rows again from the record, like those of the other stages. They are the design current at tt within 0.5%, the least and largest predicted corner each 5 points inside the band, the sense branch's current at most a tenth of an output's, and the release at most a quarter of the design current.

``tests/test_bias_sizing.py`` runs the schematic in ngspice at all three corners and holds every output within 2% of the prediction and within 1% of 1 µA at tt, close enough to catch a factor of two in the mirror or the resistor. It also holds MNI under 0.1 nA and MNK under a tenth of an output at the operating point. It computes the rppd length by hand from the sheet resistance, gives each check a case just past its limit, the corner choice unequal values in every order, and a garbled or missing record entry, and runs ``goplas check`` on a record with a corner just outside the band. The committed schematic and symbol must equal what ``cells/write_bias.py`` writes, as two ``[[rebuilt]]`` entries of ``signoff/lpf5.toml`` also hold.
