gm/ID tables
============

The OTA and switch sizing works from gm/ID tables of the two devices it draws, sg13_hv_nmos and sg13_hv_pmos, rather than from a square-law model. Each table holds one device at one locked corner. It is a sweep of VGS at six channel lengths with W and VDS fixed, and every row gives the figures that a sizing step needs per unit width or per unit area, so a designer picks L and gm/ID and scales the rest by the width. The tables are written by ``goplas.gmid`` from ngspice runs of the kit's PSP models and are committed, so neither the design flow nor CI needs ngspice for them.

Bias and sweep
--------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - W
     - 10 µm, one finger (ng = 1), the widest finger of the models' fitted range
   * - VGS
     - 0.1 to 1.6 V in 25 mV steps, 61 points
   * - VDS
     - 1 V (−1 V for the PMOS)
   * - body
     - on the source
   * - L, sg13_hv_nmos
     - 0.45, 0.6, 1, 2, 4 and 8 µm
   * - L, sg13_hv_pmos
     - 0.4, 0.6, 1, 2, 4 and 8 µm
   * - corners
     - tt (mos_tt, 27 °C), slow_hot (mos_ss, 125 °C), fast_cold (mos_ff, −40 °C)

The corners are the locked ones of the sign-off limits. The resistor and capacitor corners play no part here. At VGS = 1.6 V the largest VDsat in any table is 0.75 V, so every row is in saturation at VDS = 1 V. The PMOS is swept with negative voltages and written as magnitudes.

Method
------

Each corner, device and L is one ngspice run with one thread, and the 36 runs go four at a time. At every VGS the run solves the operating point and prints the PSP operating-point values ids, gm, gds, vdss and the gate capacitances, then runs ``.noise`` at 1 Hz with the drain current sensed through a 1 Ω current-controlled source. Note that PSP's cgg is the intrinsic gate capacitance only. We add the overlap terms (cgsol, cgdol and the gate-bulk overlap lp_cgbov) to get the total Cgg that an AC analysis sees at the gate, and fT is gm/(2π Cgg) with that total.

The noise contributions of the device are read per source from the ``.noise`` run and divided by gm² to refer them to the gate. We refer through the operating point's gm rather than through ngspice's input-referred noise, because ngspice floors that gain at 1e-10 and its 1 Hz gain carries a little overlap feed-through when gm is tiny. Flicker is the sum of PSP's two flicker sources at 1 Hz. Channel thermal noise is PSP's idid plus igig, the part of the same channel noise that the model routes through the induced-gate-noise network. The thermal noise of the gate, bulk and well resistances is left out, because it depends on how the device is split into fingers. At L = 1 µm it adds about 2% to the white noise of one 10 µm finger.

Columns
-------

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - meaning
   * - ``l_um``
     - µm
     - drawn L
   * - ``vgs_v``
     - V
     - \|VGS\|
   * - ``vds_v``
     - V
     - \|VDS\|, 1 V in every row
   * - ``id_per_w_a_per_um``
     - A/µm
     - drain current per µm of W
   * - ``gm_id_per_v``
     - 1/V
     - gm/ID
   * - ``gm_gds``
     - 
     - intrinsic gain gm/gds
   * - ``ft_hz``
     - Hz
     - gm/(2π Cgg)
   * - ``vdsat_v``
     - V
     - PSP's drain saturation voltage vdss, as a magnitude
   * - ``cgg_f_per_um``
     - F/µm
     - total gate capacitance per µm of W, overlaps included
   * - ``svg_flicker_1hz_v2_um2_per_hz``
     - V²·µm²/Hz
     - gate-referred flicker density at 1 Hz times W·L (drawn)
   * - ``svg_thermal_v2_per_hz_times_gm``
     - V²·S/Hz
     - gate-referred channel thermal density times gm, which is 4kTγ

For example, a flicker figure of 4.4e-10 V²·µm²/Hz on a 20 µm² input device gives 2.2e-11 V²/Hz at 1 Hz, 4.7 µV/√Hz. The models' flicker exponent is 1 for the NMOS and 1.15 for the PMOS, so at 100 Hz an NMOS density is a hundredth of its 1 Hz figure and a PMOS density about a two-hundredth.

Reading the tables
------------------

``goplas.gmid.load_table(device, corner)`` reads one table, and ``lookup(table, l_um, gm_id, column)`` gives one column at an L and gm/ID. Below the gm/ID maximum (deep weak inversion) the same gm/ID occurs twice along a sweep, so the lookup uses only the rows from the maximum towards strong inversion, on which gm/ID falls steadily. It interpolates the logarithm of the column linearly in the logarithm of gm/ID along each L, and then in the logarithm of L between the two neighbouring lengths. Power laws, such as fT against L, are therefore exact between table points. A point outside the table raises an error with a one-line message and is never extrapolated. L must lie between the shortest and the longest L of the table, and gm/ID must lie within the strong-inversion branch of both neighbouring lengths.

``load_table`` refuses a table that is missing, truncated or garbled. It checks the first line, the header, every field as a positive number, VDS, and that the L values and the VGS points of every L are exactly the sweep's.

Where they are
--------------

The six tables are ``goplas/data/gmid/<device>_<corner>.csv``, for example ``goplas/data/gmid/sg13_hv_pmos_slow_hot.csv``. Each has 366 rows (6 lengths of 61 points) and about 34 kB. Their first line names the command and the commit of the generator, and their second line is the header. ``make gmid`` runs ``.venv/bin/python -m goplas.gmid generate --jobs 4``, which writes all six in about 2 s on four cores. ``--corners`` limits the run to some corners. The target is not part of ``make test``.

Unless a line says otherwise, the figures on this page come from the tables that ``python -m goplas.gmid generate --jobs 4`` wrote at commit 0d22be3 (ngspice-45).

Typical figures
---------------

At tt and L = 1 µm:

.. list-table::
   :header-rows: 1

   * - device
     - gm/ID
     - ID/W
     - VGS
     - fT
     - gm/gds
     - VDsat
     - flicker at 1 Hz times W·L
     - γ
   * - sg13_hv_nmos
     - 10 /V
     - 1.53 µA/µm
     - 0.78 V
     - 715 MHz
     - 107
     - 0.18 V
     - 4.4e-10 V²·µm²/Hz
     - 0.80
   * - sg13_hv_nmos
     - 20 /V
     - 0.177 µA/µm
     - 0.63 V
     - 209 MHz
     - 136
     - 0.12 V
     - 3.9e-10 V²·µm²/Hz
     - 0.74
   * - sg13_hv_pmos
     - 10 /V
     - 0.438 µA/µm
     - 0.79 V
     - 218 MHz
     - 787
     - 0.16 V
     - 8.3e-10 V²·µm²/Hz
     - 0.93
   * - sg13_hv_pmos
     - 20 /V
     - 0.040 µA/µm
     - 0.63 V
     - 54 MHz
     - 1100
     - 0.11 V
     - 5.2e-10 V²·µm²/Hz
     - 0.84

The PMOS has the larger flicker density here and a much higher intrinsic gain at the same L.

The largest gm/ID of each table sets how far into weak inversion a sizing step can go. It stays below q/kT at every corner (38.7 /V at 27 °C) and falls with temperature, so a device sized for gm/ID 20 at tt can't keep that figure at slow_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - sg13_hv_nmos
     - sg13_hv_pmos
     - q/kT
   * - tt
     - 29.1 /V
     - 26.1 /V
     - 38.7 /V
   * - slow_hot
     - 20.9 /V
     - 18.7 /V
     - 29.1 /V
   * - fast_cold
     - 38.4 /V
     - 34.6 /V
     - 49.8 /V

Checks
------

The tests simulate one row of each device again in ngspice (sg13_hv_nmos at tt and L = 1 µm near gm/ID 15, sg13_hv_pmos at slow_hot and L = 0.4 µm near gm/ID 10) in a deck of their own. There, gm, gds and Cgg come from AC analyses and the noise from the operating point's sfl and sid, and every column agrees within 1% (within a few ppm in the run of commit 0d22be3). They also run the generator for sg13_hv_nmos at tt and L = 1 µm and compare its rows with the committed table, so a table older than the generator fails. A sweep at an L between the table's lengths (1.5 µm for the NMOS, 0.5 µm for the PMOS, at tt) holds the lookup within 5% for current density, fT, gm/gds and flicker at gm/ID 8, 15 and 22 /V.
