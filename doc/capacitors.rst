Capacitors
==========

Every capacitor of lpf5 is built from one square cap_cmim unit of 23 µm side, 797 fF at typical, and the kT/C noise of the switched capacitors sets that size. Each capacitor is a whole number of units plus at most one fractional cell, which has the unit's width and a shorter length. Each integrator keeps all of its capacitors, both halves of the differential integrator and a ring of dummy units, in one array cell (``lpf5_caps1`` to ``lpf5_caps5``). The sizing stage of ``goplas design`` chooses the unit and splits every capacitor into units, the layout generator draws the five arrays from that description in the design record, and the z-domain analysis solves the filter again with the capacitors that sign-off extracts from the layouts.

Every figure on this page was made at commit 92c4c91, after ``make``, by the command given with it. Figures of the design record are read from ``build/lpf5/design.json``, which ``.venv/bin/python -m goplas.cli design designs/lpf5.toml`` writes.

Sizing
------

The sizing stage (``goplas.sizing``) picks the unit from two lower bounds, one set by kT/C noise and one by matching, and takes the larger. It then writes each integrator's capacitors as a whole number of units plus at most one fractional cell, and it computes the z-domain response of the quantised capacitors. ``goplas design`` runs it after the z-domain stage and stores the result under ``sizing`` in the design record.

Capacitor model
~~~~~~~~~~~~~~~

The kit's cap_cmim passes its ``w`` and ``l`` to the capacitor model cmim_core as ``w/sf`` and ``l/sf`` with ``sf = 1E-6``, so the model's area and perimeter terms work in micrometres,

.. math::

   C = C_J\,w\,l + 2\,C_{JSW}\,(w + l).

C\ :sub:`J` is ``cap_carea`` of the corner's section in cornerCAP.lib, 1.5 fF/µm² at typ, and cornerCAP scales it by 0.9 at bcs and 1.1 at wcs. C\ :sub:`JSW` is written as 40E-18 into cmim_core in capacitors_mod.lib and acts as 40 aF/µm at every corner, because ``cap_cpara`` of cornerCAP.lib scales the kit's cparasitic subcircuit and not cmim_core. The plan assumed that both terms scale alike. They do not, so a ratio of two capacitors holds across corners only where both have the same share of perimeter. A short fractional cell has a much larger share than a whole unit, and a capacitor with one grows against its integrating capacitor at bcs and shrinks at wcs (see Corners below). The record says so in ``sizing.model``. TC1 = 3.6 ppm/K and TC2 = 2 ppb/K² raise every value by 0.037% at 125 °C. Wiring capacitors keep their extracted values at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - C\ :sub:`J`
     - C\ :sub:`JSW`
     - 23 µm unit
   * - typ
     - 1.50 fF/µm²
     - 40 aF/µm
     - 797.18 fF
   * - bcs
     - 1.35 fF/µm²
     - 40 aF/µm
     - 717.83 fF
   * - wcs
     - 1.65 fF/µm²
     - 40 aF/µm
     - 876.53 fF

Mismatch is drawn for every instance. The kit scales each cap_cmim by 1 + (agauss(1, 0.01) − 1)/√(A/µm²), so one instance of area A has a relative σ of 1%/√(A/µm²). Every unit and every cell is its own instance, and a capacitor of n units of area A\ :sub:`u` has 1%/√(n A\ :sub:`u`).

The sizing stage, the z-domain analysis of the extracted arrays and the array report take this model from one place, ``goplas/cmim_model.py``. The layout and extraction tools read cap_carea, CJSW and the temperature coefficients from the kit's files, while ``goplas design`` uses the same figures written into that module, so that it runs without the kit. ``tests/test_cmim_model.py`` holds the two equal at every corner and refuses a kit whose files lose either number or whose cap_cmim no longer scales by ``sf``. It also compares the model with an ngspice AC run of the kit's cap_cmim at typ, bcs and wcs, and at bcs and 125 °C, within 10\ :sup:`−6`, for a 23 µm unit, a 23 x 2.04 µm cell and two 15 µm wide cells of 7.955 µm and 0.215 µm. The 2.04 µm cell is 0.31% larger at bcs than 0.9 times its typ value, which is the fixed perimeter term at work.

The unit capacitor
~~~~~~~~~~~~~~~~~~

Both bounds are computed with each integrator at its least scale, where its smallest capacitor is exactly one unit. The scale that the decomposition chooses later is never smaller, so both figures only improve.

**kT/C.** Each branch capacitor is left with a charge sample of variance kT/C when each phase ends, so each half of a branch gives two independent samples a period, 2kT/C in all. A sample sequence of variance σ² at the clock rate is white with a one-sided density of 2σ²T. The z-domain stage records, for every capacitor and phase, the integral of \|H\|² from 10 Hz to the passband edge (``noise_band_integral``), and the output noise is the sum of 2kT/C·T times that integral over every branch capacitor, both halves and both phases. Integrating capacitors are never switched and carry no sample. We hold the total at slow_hot (125 °C, cap bcs) within the kT/C share of the noise budget. The design target is 60% of the 100 µVrms noise row, 60 µVrms, and its split (design review R18) is kept in ``sizing.noise.split``.

.. list-table::
   :header-rows: 1

   * - share
     - at the output, 10 Hz to 1 kHz, slow_hot
   * - design target
     - 60.0 µVrms
   * - kT/C of the branch capacitors
     - 52.0 µVrms
   * - OTAs, √(60² − 52²)
     - 29.9 µVrms

This needs a unit of at least 0.672 pF at slow_hot, a square of 22.25 µm side.

**Matching.** The untrimmed edge's 3σ spread from capacitor mismatch may use at most a quarter of the ±2% window, 0.5%, so σ of the edge must stay within 0.167%. The z-domain stage records the edge sensitivity d ln(edge)/d ln(C) of every capacitor, each half on its own (``capacitor_sensitivities``, central differences of ±0.01%). With capacitor c of k\ :sub:`c` units, σ²(edge) = Σ S\ :sub:`c`\ ² (1%)²/(k\ :sub:`c` A\ :sub:`u`), which needs A\ :sub:`u` of at least 4.74 µm², a side of 2.18 µm (7.5 fF). That is about a tenth of the kT/C side and below the least unit side of 3 µm (the least drawable side of 2.04 µm, rounded up to a whole µm), so matching does not bind anywhere near kT/C.

The unit is the smallest square of whole-µm side that meets both bounds. kT/C is the larger bound, and the unit is 23 x 23 µm, 797.2 fF at typ. The plan's first estimate of about 0.34 pF for the kT/C bound does not hold at 52 µV. The demonstrator's 15 µm unit (306 fF at slow_hot) would give about 52 µV·√(672/306) = 77 µVrms of kT/C noise with every integrator at its least scale.

.. list-table::
   :header-rows: 1

   * - bound
     - needs
     - square side
   * - kT/C, 52 µVrms at slow_hot
     - 0.672 pF at slow_hot
     - 22.25 µm
   * - matching, 3σ of the edge at most 0.5%
     - 4.74 µm²
     - 2.18 µm
   * - unit
     - 797.2 fF at typ
     - 23 µm, set by kT/C

Hand calculation of one integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We check the kT/C figure on integrator 3, whose branches are fed from integrators 2 and 4. At slow_hot, kT = 1.3806·10⁻²³ · 398.15 = 5.497·10⁻²¹ J. The branches are 1197.98 fF and 783.18 fF at bcs, 1198.43 fF and 783.47 fF at 125 °C. White noise spread evenly up to fs/2 = 50 kHz puts 990/50 000 = 0.0198 of it into the band. The noise gain is the rms of the recorded transfer over the band (``band_rms``), 0.9260 for the int2 branch and 0.6052 for the int4 branch. For both halves of each branch,

.. math::

   v^2 = 2 \cdot \frac{2kT}{C} \cdot 0.0198 \cdot G^2

   \text{int2 branch: } 2 \cdot 9.174\cdot10^{-9} \cdot 0.0198 \cdot 0.8575 = 3.115\cdot10^{-10}\ \mathrm{V^2}

   \text{int4 branch: } 2 \cdot 1.4033\cdot10^{-8} \cdot 0.0198 \cdot 0.3663 = 2.036\cdot10^{-10}\ \mathrm{V^2}

which add up to 5.151·10⁻¹⁰ V², or 22.70 µVrms. The stage gives 22.73 µVrms for integrator 3 (``sizing.noise.integrators_v``), 0.15% more, because it integrates \|H\|² over the band on a fine grid where the hand calculation takes the mean square from DC to the edge. ``tests/test_sizing.py`` repeats this comparison within 5%, which catches a lost phase, a lost half or a two-sided density.

.. list-table::
   :header-rows: 1

   * - integrator
     - 1
     - 2
     - 3
     - 4
     - 5
     - filter
   * - kT/C noise at slow_hot, µVrms
     - 24.06
     - 24.49
     - 22.73
     - 22.59
     - 13.02
     - 48.73

The quantised filter has 48.73 µVrms of kT/C noise at slow_hot and 40.16 µVrms at tt, both under the 52 µV share.

Every capacitor in units
~~~~~~~~~~~~~~~~~~~~~~~~

Each capacitor is a whole number of units and at most one fractional cell. The cell has the unit's width W, and its length comes from the area-plus-perimeter model so that it holds the fraction f of a unit at typ,

.. math::

   L = \frac{f\,C_u - 2\,CJSW\,W}{CJ\,W + 2\,CJSW},

rounded to the 5 nm grid. At f = 1 this gives L = W. A cell can't be shorter than the unit primitive's least side, 2.04 µm (``MIN_SIDE`` of the MIM primitive), which holds 0.0908 of a 23 µm unit. A fraction below 0.000108 of a unit (half a grid step of length) is dropped, and one within that of a whole unit is rounded up to it. Fractions between these two are not drawable.

An integrator's capacitors are scaled together, which leaves its charge equation as it is. The least scale makes the smallest capacitor one unit. From there the stage raises the scale until every fraction is zero or drawable, taking the first scale that works, and records it as ``scale`` against the least scale. In integrators 1 to 3 some capacitor has an undrawable fraction at the least scale (the vin branch of integrator 1 holds 1.031 units, and the integrating capacitors of integrators 2 and 3 hold 33.018 and 38.018). Every scale from there up to 1.0908 leaves the smallest capacitor with an undrawable fraction of its own, so integrators 1 and 3 sit at 1.0908, where their smallest capacitors take the shortest cell. At that scale the integrating capacitor of integrator 2 holds 36.016 units, again undrawable, and the search goes on to 1.0931, where that capacitor takes the shortest cell and the smallest one a 2.09 µm cell. Integrators 4 and 5 keep their least scale.

.. list-table::
   :header-rows: 1

   * - integrator
     - capacitor
     - source
     - corrected ratio
     - units
     - cell length
     - typ
     - bcs
     - wcs
     - quantised ratio at typ
   * - 1 (scale 1.0908)
     - ci
     -
     -
     - 21
     - 10.755 µm
     - 17.115 pF
     - 15.411 pF
     - 18.818 pF
     -
   * -
     - c1
     - vin
     - 0.052400
     - 1
     - 2.830 µm
     - 896.88 fF
     - 807.77 fF
     - 985.99 fF
     - 0.052405
   * -
     - c2
     - int1
     - 0.050809
     - 1
     - 2.040 µm
     - 869.56 fF
     - 783.18 fF
     - 955.95 fF
     - 0.050808
   * -
     - c3
     - int1
     - 0.050809
     - 1
     - 2.040 µm
     - 869.56 fF
     - 783.18 fF
     - 955.95 fF
     - 0.050808
   * -
     - c4
     - int2
     - 0.086156
     - 1
     - 19.535 µm
     - 1474.54 fF
     - 1327.79 fF
     - 1621.29 fF
     - 0.086157
   * - 2 (scale 1.0931)
     - ci
     -
     -
     - 36
     - 2.040 µm
     - 28.771 pF
     - 25.907 pF
     - 31.635 pF
     -
   * -
     - c1
     - int1
     - 0.045780
     - 1
     - 14.985 µm
     - 1317.20 fF
     - 1186.15 fF
     - 1448.25 fF
     - 0.045782
   * -
     - c2
     - int3
     - 0.030286
     - 1
     - 2.090 µm
     - 871.29 fF
     - 784.73 fF
     - 957.85 fF
     - 0.030284
   * - 3 (scale 1.0908)
     - ci
     -
     -
     - 41
     - 10.780 µm
     - 33.059 pF
     - 29.768 pF
     - 36.350 pF
     -
   * -
     - c1
     - int2
     - 0.040243
     - 1
     - 15.365 µm
     - 1330.34 fF
     - 1197.98 fF
     - 1462.70 fF
     - 0.040241
   * -
     - c2
     - int4
     - 0.026303
     - 1
     - 2.040 µm
     - 869.56 fF
     - 783.18 fF
     - 955.95 fF
     - 0.026303
   * - 4 (scale 1)
     - ci
     -
     -
     - 27
     - 15.790 µm
     - 22.072 pF
     - 19.875 pF
     - 24.269 pF
     -
   * -
     - c1
     - int3
     - 0.046337
     - 1
     - 6.470 µm
     - 1022.75 fF
     - 921.08 fF
     - 1124.42 fF
     - 0.046338
   * -
     - c2
     - int5
     - 0.036118
     - 1
     - none
     - 797.18 fF
     - 717.83 fF
     - 876.53 fF
     - 0.036118
   * - 5 (scale 1)
     - ci
     -
     -
     - 19
     - 15.660 µm
     - 15.690 pF
     - 14.128 pF
     - 17.251 pF
     -
   * -
     - c1
     - int4
     - 0.109204
     - 2
     - 3.390 µm
     - 1713.43 fF
     - 1543.03 fF
     - 1883.82 fF
     - 0.109206
   * -
     - c2
     - int5
     - 0.050809
     - 1
     - none
     - 797.18 fF
     - 717.83 fF
     - 876.53 fF
     - 0.050809
   * -
     - c3
     - int5
     - 0.050809
     - 1
     - none
     - 797.18 fF
     - 717.83 fF
     - 876.53 fF
     - 0.050809

The table gives one half. The other half is its mirror image, and both halves together hold 260.7 pF at typ. The branch capacitors are numbered as in the record's integrator branches, and the two int1 branches of integrator 1 (and the two int5 branches of integrator 5) are the delay-free and delayed halves of the damping capacitor.

Corners
~~~~~~~

``tests/test_sizing.py`` holds every quantised ratio to the record's corrected ratio within the change that one 5 nm step of the branch's cell makes, (CJ·W + 2·CJSW)·5 nm over the integrating capacitor, at each corner's model. Its ``relative_ratio_errors`` on the record above gives the largest difference at typ as 0.46 of a step (the vin branch of integrator 1). At bcs and at wcs some ratios miss, and both cases stay in the tests as strict xfails.

.. list-table::
   :header-rows: 1

   * - corner
     - ratio that misses
     - difference in steps
   * - bcs
     - integrator 1, vin branch
     - 1.457
   * - bcs
     - integrator 1, both int1 branches
     - 1.026
   * - bcs
     - integrator 3, int4 branch
     - 1.046
   * - bcs
     - integrator 5, int4 branch
     - 1.202
   * - wcs
     - integrator 2, int3 branch
     - 1.284

Every branch that misses has a short cell (2.04 to 3.39 µm), which carries the largest perimeter share. When CJ falls by 10% at bcs and CJSW stays, such a branch loses less than the units, and its ratio rises by 0.96 to 1.06 steps. At wcs it falls by 0.79 to 0.86 of a step. For a cell of about 2 µm the shift at bcs alone is more than one step, so the branches with a 2.04 µm cell miss there. For the others, the shift adds to the rounding of the cell's length at typ, up to half a step either way, and that rounding decides the corner at which they miss. The int3 branch of integrator 2, for example, is 0.44 of a step low at typ and 1.28 steps low at wcs. The effect on the filter is small, because the quantised edge moves by only +0.011% at bcs and −0.015% at wcs from the z-domain edge.

Quantised design
~~~~~~~~~~~~~~~~

The stage builds the z-domain network from the quantised ratios and solves it as the z-domain stage does. The edge is taken before trim.

.. list-table::
   :header-rows: 1

   * - figure
     - quantised
     - z-domain record
   * - edge (3.01 dB below DC), typ
     - 999.971 Hz
     - 1000.000 Hz
   * - edge at bcs and wcs capacitor models
     - 1000.115 Hz, 999.853 Hz
     -
   * - loss at 2 kHz
     - 30.080 dB
     - 30.080 dB
   * - DC gain
     - −6.019 dB, sign +1
     - −6.021 dB, sign +1
   * - 3σ of the untrimmed edge from mismatch
     - 0.046%
     -

Unit count
~~~~~~~~~~

The whole filter, with active and dummy units of both halves, must stay within 600 units (design review R5). The dummies depend on the arrays that the layout draws, so the stage estimates them by a stated rule: each integrator's array holds both halves, its core is the smallest grid of n x n or n x (n + 1) sites that holds its units and fractional cells (a cell takes a site of its own), and a ring of one site surrounds the core. Empty core sites and the ring are dummies. The drawn arrays need 14 more dummies than this estimate (see Size and unit count).

.. list-table::
   :header-rows: 1

   * - integrator
     - core
     - units
     - cells
     - dummies
     - sites
   * - 1
     - 8 x 8
     - 50
     - 10
     - 40
     - 100
   * - 2
     - 9 x 10
     - 76
     - 6
     - 50
     - 132
   * - 3
     - 10 x 10
     - 86
     - 6
     - 52
     - 144
   * - 4
     - 8 x 8
     - 58
     - 4
     - 38
     - 100
   * - 5
     - 7 x 8
     - 46
     - 4
     - 40
     - 90
   * - filter
     -
     - 316
     - 30
     - 220
     - 566

The 566 sites are 346 active ones (316 units and 30 fractional cells) and an estimated 220 dummies, within the limit with 34 to spare. The table is the sizing before the trim banks of step 4. With the banks, integrators 2 and 3 shrink and the filter takes 543 sites (300 units, 42 fractional cells and an estimated 201 dummies), as the trim note gives. A design that needs more is still built, with the excess recorded in ``sizing.unit_count.excess`` and a failing flag. For example, a copy of ``designs/lpf5.toml`` with ``clock.period = 2e-6`` (500 kHz) needs 2042 units, and ``goplas design`` and ``goplas check`` on it both print this line.

.. code-block:: text

   goplas: miss: sizing.unit_count.total = 2042 units (active and dummy units of the whole filter, dummies estimated, 1442 over the limit), limit at most 600 units; key clock.period

Array input
~~~~~~~~~~~

``sizing.arrays`` holds one object per integrator for the array layout, with the capacitors of one half (the other half is the mirror image). The cell is named ``lpf5_caps<k>``, and ``unit`` gives the MIM's w and l in nm. Each capacitor gives its name, its role, its whole units and the length in nm of its fractional cell (0 for none). A trim bit also gives its number, and a bit below one unit has 0 whole units and its fractional cell alone.

.. list-table::
   :header-rows: 1

   * - capacitor
     - top plate
     - bottom plate
   * - ci, integrating
     - vg, the virtual ground
     - out, the OTA output
   * - c<m>, branch from ``source``
     - sh, shared by every branch of the integrator
     - a<m>, the branch's switched input-side plate
   * - ct<K>, trim bit K (integrators 2 and 3)
     - vg, as the integrating capacitor
     - t<K>, on out when the bit is set and on vcm when it is clear

Checks
~~~~~~

The stage writes four flags into ``sizing.checks``. ``goplas check`` judges them again from the record's figures and limits, prints one line for each miss with its figure, limit and key, and fails when a figure is missing or garbled, when the unit counts do not add up or disagree with ``sizing.arrays``, or when a flag disagrees with its figure.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - key
   * - ``unit_count.total``
     - at most 600
     - ``clock.period``
   * - ``noise.ktc_v``
     - at most the kT/C share, 52 µVrms for lpf5
     - ``targets.noise``
   * - ``matching.edge_spread_3sigma``
     - at most 0.5%
     - ``clock.period``
   * - ``quantised.edge_shift``
     - within the z-domain edge tolerance, ±0.05%
     - ``clock.period``

Integrator arrays
-----------------

An array cell holds both halves of its differential integrator, each with its integrating capacitor and its branch capacitors, and a ring of dummy units around both. The arrays of integrators 2 and 3 also hold the two trim banks, one in each half.

The arrays are generated from the design record, where the sizing stage writes one description for each integrator as ``sizing.arrays`` (see Array input). The description of integrator 3 reads::

    {"integrator": 3, "cell": "lpf5_caps3",
     "unit": {"w_nm": 23000, "l_nm": 23000},
     "capacitors": [
       {"name": "ci", "role": "integrating", "top": "vg", "bottom": "out", "units": 36, "fraction_l_nm": 7055},
       {"name": "c1", "role": "branch", "source": "int2", "top": "sh", "bottom": "a1", "units": 1, "fraction_l_nm": 12165},
       {"name": "c2", "role": "branch", "source": "int4", "top": "sh", "bottom": "a2", "units": 1, "fraction_l_nm": 0},
       {"name": "ct0", "role": "trim", "bit": 0, "top": "vg", "bottom": "t0", "units": 0, "fraction_l_nm": 4875},
       {"name": "ct1", "role": "trim", "bit": 1, "top": "vg", "bottom": "t1", "units": 0, "fraction_l_nm": 9800},
       {"name": "ct2", "role": "trim", "bit": 2, "top": "vg", "bottom": "t2", "units": 0, "fraction_l_nm": 19650},
       {"name": "ct3", "role": "trim", "bit": 3, "top": "vg", "bottom": "t3", "units": 1, "fraction_l_nm": 16305}]}

It describes one half, and the other half is its mirror image. The Makefile names the record in ``ARRAY_DESCRIPTION``, and ``make`` goes from it to the layouts in three steps::

    python cells/write_arrays.py build/lpf5/design.json build/arrays
    make build/spice/lpf5_caps3.spice
    python -m goplas.layout.integrator_array build/spice/lpf5_caps3.spice build/gds/lpf5_caps3.gds

The first step types out one xschem schematic and symbol for each array. The committed ``cells/lpf5_caps<k>.sch`` and ``.sym`` were written by the same command with ``cells`` as the folder, and their first text line says so. Every unit is its own instance of the kit's ``sg13g2_pr/cap_cmim.sym``, as a vector instance such as ``CIP[1:36]``, the fractional cell is an instance of its own with its ``l`` (``CIPF``, ``C1PF``, ``CT0PF``), and no instance has an ``m`` above 1. The script refuses a trim entry whose name, top or bottom is not ``ct<K>``, vg and ``t<K>`` of its bit, and a bank whose bits are not 0 to 3 once each. The ``[[rebuilt]]`` entries of ``signoff/lpf5.toml`` hold the committed files equal to the ones that ``make`` writes into ``build/arrays``. The layout generator reads only the netlist that xschem writes, so it draws whatever unit size and counts the schematic holds.

Ports
~~~~~

The nets carry the half's suffix ``p`` or ``n``.

.. list-table::
   :header-rows: 1

   * - port
     - connects
     - layer
     - where
   * - vgp, vgn
     - virtual ground, top plate of the integrating capacitor
     - TopMetal1
     - trunk above the half
   * - outp, outn
     - OTA output, bottom plate of the integrating capacitor
     - Metal4
     - trunk beside the half
   * - shp, shn
     - top plates of all branches, switched to the virtual ground in the transfer phase and to vcm in the other (the shared switches of the reference text's Fig. 8.5-15)
     - TopMetal1
     - trunk below the half
   * - a1p, a1n, ...
     - switched input-side plate of branch m, its bottom plate
     - Metal4
     - trunk beside the half
   * - t0p to t3p, t0n to t3n
     - bottom plate of trim bit K, which the trim switch cell ``lpf5_trim`` ties to out or to vcm
     - Metal4
     - trunk beside the half
   * - vss
     - both plates of every dummy
     - Metal4
     - ring around the array, pin at its lower left corner

The top plate is cap_cmim's first terminal, on the TopMetal1 side. Each port is a pin shape on the pin datatype of its metal with its name as text, in the top cell. The port order of each subcircuit is that of the ``[[cell]]`` entries in ``signoff/lpf5.toml``. Each half lists vg, out, sh, its branch plates and then its trim plates, so ``lpf5_caps3`` reads ``vgp outp shp a1p a2p t0p t1p t2p t3p vgn outn shn a1n a2n t0n t1n t2n t3n vss``.

Floorplan
~~~~~~~~~

Each half has a core of unit sites in which every capacitor of two or more units is point-symmetric about the core's centre, so its centroid lies on that centre and a linear gradient in any direction moves all of them alike. A capacitor with an odd count takes the centre site, which is why only one capacitor of a half may have an odd count of three or more. Single units take the sites nearest the centre that the rest leaves, in pairs about the centre. The column next to the array's vertical centre line holds the fractional cells, centred in sites of their own, together with the single units that the core does not take, and the rest of that column holds dummies. The negative half is the mirror image of the positive half about the centre line, and a one-unit ring of dummies surrounds both.

A core with an odd capacitor needs odd sides, so its site count is odd, and the units must fill a rectangle of at most 4:1. Where no core of the units alone fits, the generator leaves the farthest point-symmetric pairs of core sites to dummies, as few as it can (at most three pairs). For example, 41 units and two single units make 41 or 43 sites, both prime, and get a 5 by 9 core with one such pair at two opposite corners. None of the present arrays needs one.

The generator tries every core shape and every choice of the single units that the core takes, and keeps the one of least area, where a side longer than twice the other counts as that much more area. Two rules limit the choice. A row of a half may hold the bottom plates of at most two nets, because a row's units reach the Metal5 channels above and below it without crossing. The integrating capacitor's own net always counts as one of the two, so the units and fractional cells of different branches and trim bits sit in different rows. Within the centre-line column the cells on vg (the integrating capacitor's fractional cell and the trim bits) lie above those on sh, so that their TopMetal1 lanes can share one track that splits between the trunks above and below. The generator tries every order of the cells within each of the two groups.

The tables list the sites with the rows from the top. ``out`` marks a unit of the integrating capacitor (its bottom plate is on out), ``a1`` a unit of branch 1, ``t0`` a unit of trim bit 0, a trailing ``f`` the fractional cell and ``D`` a dummy. The positive half lies on the left. Each table is the output of ``.venv/bin/python -m goplas.layout.array_report placement build/spice/lpf5_caps<k>.spice``, for ``lpf5_caps2`` and ``lpf5_caps3`` at commit 3ce705f.

``lpf5_caps1``

===  =  ===  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ===  ==
row  0  1    2    3    4    5    6     7     8    9    10   11   12   13
===  =  ===  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ===  ==
6    D  D    D    D    D    D    D     D     D    D    D    D    D    D
5    D  out  out  a3   out  out  outf  outf  out  out  a3   out  out  D
4    D  out  out  a1   out  out  a1f   a1f   out  out  a1   out  out  D
3    D  out  out  out  out  out  a3f   a3f   out  out  out  out  out  D
2    D  out  out  a4   out  out  a4f   a4f   out  out  a4   out  out  D
1    D  out  out  a2   out  out  a2f   a2f   out  out  a2   out  out  D
0    D  D    D    D    D    D    D     D     D    D    D    D    D    D
===  =  ===  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ===  ==

``lpf5_caps2``

===  =  ===  ===  ===  ====  ====  ===  ===  ===  =
row  0  1    2    3    4     5     6    7    8    9
===  =  ===  ===  ===  ====  ====  ===  ===  ===  =
12   D  D    D    D    D     D     D    D    D    D
11   D  out  out  out  D     D     out  out  out  D
10   D  out  out  out  D     D     out  out  out  D
9    D  out  out  out  t2f   t2f   out  out  out  D
8    D  out  out  out  t1f   t1f   out  out  out  D
7    D  out  t3   out  t3f   t3f   out  t3   out  D
6    D  out  out  out  t0f   t0f   out  out  out  D
5    D  out  a1   out  outf  outf  out  a1   out  D
4    D  out  out  out  a1f   a1f   out  out  out  D
3    D  out  out  out  a2    a2    out  out  out  D
2    D  out  out  out  D     D     out  out  out  D
1    D  out  out  out  D     D     out  out  out  D
0    D  D    D    D    D     D     D    D    D    D
===  =  ===  ===  ===  ====  ====  ===  ===  ===  =

``lpf5_caps3``

===  =  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ==
row  0  1    2    3    4    5     6     7    8    9    10   11
===  =  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ==
10   D  D    D    D    D    D     D     D    D    D    D    D
9    D  out  out  out  out  outf  outf  out  out  out  out  D
8    D  out  out  out  out  t3f   t3f   out  out  out  out  D
7    D  out  out  out  out  t2f   t2f   out  out  out  out  D
6    D  out  out  out  out  t1f   t1f   out  out  out  out  D
5    D  out  out  out  out  t0f   t0f   out  out  out  out  D
4    D  out  out  out  out  t3    t3    out  out  out  out  D
3    D  out  out  out  out  a1f   a1f   out  out  out  out  D
2    D  out  out  out  out  a1    a1    out  out  out  out  D
1    D  out  out  out  out  a2    a2    out  out  out  out  D
0    D  D    D    D    D    D     D     D    D    D    D    D
===  =  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ==

``lpf5_caps4``

===  =  ===  ===  ===  ====  ====  ===  ===  ===  =
row  0  1    2    3    4     5     6    7    8    9
===  =  ===  ===  ===  ====  ====  ===  ===  ===  =
10   D  D    D    D    D     D     D    D    D    D
9    D  out  out  out  D     D     out  out  out  D
8    D  out  out  out  D     D     out  out  out  D
7    D  out  out  out  D     D     out  out  out  D
6    D  out  out  out  outf  outf  out  out  out  D
5    D  out  out  out  a1f   a1f   out  out  out  D
4    D  out  out  out  a1    a1    out  out  out  D
3    D  out  out  out  a2    a2    out  out  out  D
2    D  out  out  out  D     D     out  out  out  D
1    D  out  out  out  D     D     out  out  out  D
0    D  D    D    D    D     D     D    D    D    D
===  =  ===  ===  ===  ====  ====  ===  ===  ===  =

``lpf5_caps5``

===  =  ===  ===  ===  ====  ====  ===  ===  ===  =
row  0  1    2    3    4     5     6    7    8    9
===  =  ===  ===  ===  ====  ====  ===  ===  ===  =
8    D  D    D    D    D     D     D    D    D    D
7    D  out  out  out  D     D     out  out  out  D
6    D  out  out  out  D     D     out  out  out  D
5    D  out  a1   out  outf  outf  out  a1   out  D
4    D  out  out  out  a2    a2    out  out  out  D
3    D  out  a1   out  a1f   a1f   out  a1   out  D
2    D  out  out  out  a3    a3    out  out  out  D
1    D  out  out  out  D     D     out  out  out  D
0    D  D    D    D    D     D     D    D    D    D
===  =  ===  ===  ===  ====  ====  ===  ===  ===  =

Trim banks
~~~~~~~~~~

Each half of ``lpf5_caps2`` and ``lpf5_caps3`` holds one trim bank, bits ct0 to ct3 (their sizes are in Trim, Bank sizes). The bits are capacitors of their own, drawn like the branches. Bits 0 to 2 are below one unit, so each is one fractional cell of the unit's width, and bit 3 is one unit and one fractional cell. Every fractional cell of a bank sits in the centre-line column as the other fractional cells do, and the dummy ring surrounds the bank with the rest of the array. Because every bit hangs from vg, the bank's cells take the upper part of the column, next to the integrating capacitor's fractional cell, and each bit takes a row whose core holds only units of the integrating capacitor or of that bit. The integrating capacitor's units keep their common centroid on the core's centre.

In ``lpf5_caps3`` the 36 units of the integrating capacitor fill a 4 by 9 core, and the bank with bit 3's unit fills rows 4 to 8 of the column, around the core's centre row 5. In ``lpf5_caps2`` the 31 units take the centre site of a 3 by 11 core together with the single units of bit 3 and of branch 1, a point-symmetric pair in rows 5 and 7, and the bank's cells take rows 6 to 9, around the centre row 6. Every cell of a bank therefore lies on the centre line in x and within three site rows of the core's centre in y, as the branches' fractional cells do, and bit 3's unit of ``lpf5_caps2`` sits in the core in a point-symmetric pair with the unit of branch 1. Each bank adds one unit and four fractional cells to its half.

Size and unit count
~~~~~~~~~~~~~~~~~~~

The counts are those of one half for the active units and of the whole cell for the dummies. The size is the bounding box that ``make`` prints for each ``build/gds/lpf5_caps<k>.gds`` and equals sign-off's ``area_um2`` figure of the run in Sign-off.

.. list-table::
   :header-rows: 1

   * - cell
     - integrating capacitor (units, fractional l)
     - branches (units, fractional l) and trim bits 0 to 3
     - dummies (ring, centre column, core)
     - sites
     - size (µm)
     - area (µm²)
   * - lpf5_caps1
     - 21, 10.755 µm
     - 1, 2.83 µm; 1, 2.04 µm; 1, 2.04 µm; 1, 19.535 µm
     - 38, 0, 0
     - 98
     - 437.17 x 224.06
     - 97 952
   * - lpf5_caps2
     - 31, 12.24 µm
     - 1, 11.74 µm; 1; bank 4.225 µm, 8.505 µm, 17.06 µm, 1 and 11.12 µm
     - 42, 8, 0
     - 130
     - 341.61 x 404.12
     - 138 051
   * - lpf5_caps3
     - 36, 7.055 µm
     - 1, 12.165 µm; 1; bank 4.875 µm, 9.8 µm, 19.65 µm, 1 and 16.305 µm
     - 42, 0, 0
     - 132
     - 397.39 x 344.10
     - 136 742
   * - lpf5_caps4
     - 27, 15.79 µm
     - 1, 6.47 µm; 1
     - 38, 10, 0
     - 110
     - 309.61 x 318.10
     - 98 487
   * - lpf5_caps5
     - 19, 15.66 µm
     - 2, 3.39 µm; 1; 1
     - 34, 6, 0
     - 90
     - 317.61 x 284.08
     - 90 227

The five arrays hold 560 sites, 300 active units, 42 fractional cells and 218 dummies, against the budget of 600 units for the whole filter. The sizing stage estimated 543 of them (201 dummies), because its estimate packs each array's units and fractional cells into one near-square core, while the generator gives the fractional cells a column of their own and needs a core that the units fill exactly. The six cells of a half in ``lpf5_caps2`` and ``lpf5_caps3`` make their columns as tall as the core, so these two arrays are taller than wide.

Area
~~~~

The specification's area row is a stretch row, at most 0.5 mm² (500 000 µm²) for the bounding box of the whole filter. The bounding boxes of the five arrays in Size and unit count add up to 561 459 µm², 112% of that row, before any OTA, switch, trim switch, clock or bias circuit is placed. As with the MIM area (see MIM area), the cause is the 23 µm unit that the kT/C bound sets, and every remedy that makes the units smaller shrinks the arrays too.

Fractional cells
~~~~~~~~~~~~~~~~

The shortest cell that the unit primitive can draw is 2.04 µm long. It holds one row of Vmim cuts under a top plate widened to the TopMetal1 minimum width (TM1.a, 1.64 µm), which still stays 0.2 µm inside the MIM. The sizing stage chooses each integrator's unit count so that every fraction is either absent or at least 2.04 µm long, which is why two cells of a half in ``lpf5_caps1`` sit exactly at 2.04 µm. The generator refuses a shorter one.

A fractional cell shorter than 3.2 µm leads its top plate out through its long side, away from its bottom-plate lead, and then across to its TopMetal1 lane inside its own site. A straight lead would pass closer than MIM.e (0.6 µm) to the MIM's corners. The 2.04 and 2.83 µm cells are drawn this way. The shortest trim cell is 4.225 µm long and takes a straight lead.

Because the kit's perimeter term is the same at every corner (see Capacitor model), a fractional cell holds a slightly different share of a unit at each corner. The 2.04 µm cell is 0.09080 of a 23 µm unit at typical, 0.09103 at bcs and 0.09061 at wcs, and the drawn ratio of a branch of one unit and a 2.04 µm cell, such as branch 2 of ``lpf5_caps1``, moves by 2.1·10⁻⁴ of its value from typical to bcs. In four cases that takes a ratio more than one 5 nm step of its cell away from the record, and Drawn ratios lists them with the trim bits that the same effect moves.

Routing
~~~~~~~

Top plates are wired on TopMetal1 in the column channels and bottom plates on Metal5 in the row channels, as in the demonstrator array. Each unit sends a 2 µm lead from its top plate sideways to a track in a channel beside it and a 2 µm lead from its bottom plate to a track in the row channel above or below it. A column of units holds at most two top-plate nets (vg and sh) and a row at most two bottom-plate nets, so each line sends one net to each side and no lead crosses a track of another net. The generator chooses the sides so that the widest channel holds as few tracks as it can. A TopMetal1 track keeps 1.44 µm from the MIMs beside it, and a Metal5 track keeps 0.6 µm (Mn.f) from the bottom plates. Channels with one track give a pitch of 27.89 µm across and 27.41 µm up, and a row channel with two tracks, which every array but ``lpf5_caps4`` needs, makes the pitch up 30.01 µm.

Every track runs only from its farthest lead to its trunk. TopMetal1 tracks of vg run up to a trunk above the array and those of sh down to a trunk below it, so the two nets of the centre-line column can share one track, vg above and sh below. Metal5 tracks of the positive half leave the array on the left and those of the negative half on the right, cross the dummy ring and the Metal4 ring, and drop through a Via4 array onto a Metal4 trunk of their net. Each bottom-plate net has its own Metal4 trunk beside the ring, so Metal5 tracks pass over the trunks of other nets without touching them.

Ring dummies tie their top plate to their bottom plate and to the 2.4 µm Metal4 ring through an outward tab, as in the demonstrator. Dummies of the centre-line column tie to their mirror partner across the centre channel, on Metal5 and on TopMetal1 with one TopVia1 between them, and a Metal5 strip along the centre channel joins them to the ring dummies at both ends. A core dummy is routed like a capacitor whose bottom-plate net is vss, so vss counts as one of the two nets of its row. Its Metal5 lead and a TopMetal1 lead from its top plate both run to a vss track in the row channel, with one TopVia1 on the track, and the track ends on the Metal4 ring through a Via4 array instead of on a trunk. No PWell block is drawn. Neither is a substrate tie, so the extracted netlist puts the substrate on a node of its own that sign-off ties to ground.

After drawing, the generator traces every MIM through the drawn Metal4, Via4, Metal5, TopVia1 and TopMetal1 to the port labels and stops unless the MIMs on each pair of nets are exactly the netlist's devices of that pair (the dummies being those on vss), every unit of the positive half has its partner of the negative half at the mirrored place, every capacitor of two or more units has its centroid within 5 nm of its half's centre in x and in y, and every fractional cell sits in a centre-line column. It also refuses, with one line that names the netlist file, line and device, a garbled line, a model other than the kit's cap_cmim, an ``m`` above 1, units of unequal size, a fractional cell longer than the unit or shorter than 2.04 µm, a second fractional cell of one capacitor, halves that differ, and a dummy count that the placement does not hold.

Sign-off
~~~~~~~~

After ``make``, ``PATH=$PWD/.venv/bin:$PATH signoff run signoff/lpf5.toml --only drc,lvs,pex,rebuilt -v`` gives these results for the arrays. The rows of ``lpf5_caps2`` and ``lpf5_caps3``, with their trim banks, are from commit 3ce705f. The 4:32 demonstrator ``cap_array`` (see Capacitor array) has left sign-off, and its generator and tests stay.

.. list-table::
   :header-rows: 1

   * - cell
     - drc
     - lvs
     - pex (wiring capacitance)
     - rebuilt
   * - lpf5_caps1
     - fail, MIM.gR only
     - pass, 98 devices and 15 ports match
     - pass, 1463 fF
     - pass, .sch and .sym
   * - lpf5_caps2
     - fail, MIM.gR only
     - pass, 130 devices and 19 ports match
     - pass, 1840 fF
     - pass, .sch and .sym
   * - lpf5_caps3
     - fail, MIM.gR only
     - pass, 132 devices and 19 ports match
     - pass, 1844 fF
     - pass, .sch and .sym
   * - lpf5_caps4
     - fail, MIM.gR only
     - pass, 110 devices and 11 ports match
     - pass, 1311 fF
     - pass, .sch and .sym
   * - lpf5_caps5
     - fail, MIM.gR only
     - pass, 90 devices and 13 ports match
     - pass, 1332 fF
     - pass, .sch and .sym

LVS of the OTA passes with 30 devices and 10 ports, and its pex with 310.8 fF. Magic extracts every fractional cell with a ``w`` of 23 µm and its drawn ``l``. Density and antenna rules are not run on these cells.

Sign-off runs the kit's DRC deck on all cells of the library together, in one GDS. MIM.gR, the only rule that fails, compares the total MIM area with the kit's recommended limit for a whole chip, 174 800 µm². The arrays and the OTA hold 285 128 µm², so the deck marks every MIM of every cell, the OTA's four included. No other rule is broken.

MIM area
~~~~~~~~

The MIM.gR failure is a real miss of the filter, and it will stay when the filter top is drawn. The arrays hold the MIM that the kT/C bound asks for, and no placement of them can pass. ``.venv/bin/python -m goplas.layout.mim_area build/gds/ota.gds build/gds/lpf5_caps*.gds`` gives the merged MIM of each layout, here at commit 3ce705f.

.. list-table::
   :header-rows: 1

   * - layout
     - MIM (µm²)
   * - ota
     - 1 296.0
   * - lpf5_caps1
     - 48 263.2
   * - lpf5_caps2
     - 65 406.9
   * - lpf5_caps3
     - 66 693.1
   * - lpf5_caps4
     - 57 098.0
   * - lpf5_caps5
     - 46 370.3
   * - total
     - 285 127.5

Each layout alone is within 174 800 µm², and ``tests/test_mim_area.py`` holds it so. Together they are at 163%. The kT/C sizing at the plan's 52 µV share of the 60 µVrms design target needs 168 510 µm² of active MIM (300 units of 529 µm² and 42 fractional cells, both halves and both trim banks included, from ``sizing.arrays``), which is 96% of the recommended chip total before a single dummy is drawn. The 218 dummies add 115 322 µm². The same test keeps the total as a strict expected failure that names these figures.

The trim banks hold 2 x (1 693 + 1 470) = 6 327 µm² of MIM in ``lpf5_caps3`` and ``lpf5_caps2``. The total still fell by 12 906 µm² from the arrays without banks (298 033 µm²), because the banks let the sizing stage drop the larger scales that integrators 2 and 3 needed before (see the trim note), so both arrays lost more integrating units than the banks added and ``lpf5_caps3`` lost its four core dummies.

The pending list of sign-off (``signoff/pending``) holds the miss in two rows. ``lpf5:drc:lpf5*`` covers the arrays, and the ``tool:`` row ``lpf5:drc:ota/MIM.gR`` covers the OTA's share. The OTA holds only 1 296 µm², and its MIMs are marked only because sign-off checks every layout in one GDS, where the per-chip total sums all cells.

Three changes, alone or together, would close the miss. MIM area goes as 1/v² of the kT/C share v, so the estimates below scale the present figures by that and leave out the rounding of the unit to a whole µm and the integrators' scales.

- Narrower dummies. With no dummy MIM at all the total would be 168 510 + 1 296 = 169 806 µm² with the OTA, inside, with 4 994 µm² to spare, which is 23 µm² for each of the 218 dummies. At the 52 µV share, dummies alone can't close it unless they hold almost no MIM.
- A larger noise share for kT/C from a quieter OTA. With an OTA share of 20 µVrms the kT/C share can rise to 56.6 µVrms, and the active MIM falls to about 142 400 µm², which leaves about 31 100 µm² for dummies (143 µm² each). With a noiseless OTA the whole 60 µV goes to kT/C, and about 126 600 µm² of active MIM leaves about 46 900 µm² (215 µm² each). Dummies of the full unit, as drawn now, would still not fit.
- A higher design target. Arrays with full-unit dummies fit only with a kT/C share of about 66.5 µVrms, which with the present 29.9 µV OTA share needs a design target of about 73 µVrms, 73% of the 100 µVrms noise row instead of 60%.

Drawn ratios
~~~~~~~~~~~~

``make extracted``, a stage of ``make test`` between the build and the record check, runs ``signoff extract signoff/lpf5.toml lpf5_caps1 ... lpf5_caps5`` and then the tests marked ``extracted``. They read ``build/extracted/lpf5_caps<k>.spice`` and convert each cap_cmim to its value with the kit's model at typical, bcs and wcs. A missing extracted netlist fails them with the command to run. For the figures on this page the two steps were run as ``PATH=$PWD/.venv/bin:$PATH signoff extract signoff/lpf5.toml lpf5_caps1 lpf5_caps2 lpf5_caps3 lpf5_caps4 lpf5_caps5`` and ``.venv/bin/python -m pytest -q -m extracted``, which gives 53 passed and 6 strict expected failures. At commit 3ce705f, with the trim banks, ``.venv/bin/python -m pytest -q -m extracted tests/test_extracted_arrays.py tests/test_layout_integrator_array.py tests/test_trim_bank.py`` gives 71 passed and 7 strict expected failures (four branches and three trim bits).

The drawn capacitors are compared three ways, each at every corner and in both halves. The tolerance comes from one 5 nm step of a fractional cell's length, which changes its value by (C\ :sub:`J` w + 2 C\ :sub:`JSW`) times 5 nm, 0.173 fF at typ for the 23 µm width.

- Every drawn ratio of a branch to its integrating capacitor against the description that the committed schematic names, within the change that half a step of each fractional cell makes (``tests/test_layout_integrator_array.py``).
- Every drawn capacitor against the record's decomposition within one step, and every drawn ratio within that step over the integrating capacitor (``test_drawn_ratios_at_every_corner``). Tests on stand-in arrays change the fractional cell of integrator 3's int2 branch by ±4 nm and ±6 nm and that of its integrating capacitor by 6 nm, and only the 6 nm cases fail.
- Every drawn ratio against the record's ``ratio_corrected`` within one step of the branch's fractional cell over the integrating capacitor, the bound of the sizing stage's own test (``test_drawn_ratio_holds_the_record``). In ``lpf5_caps2`` and ``lpf5_caps3`` the integrating capacitor is the one at code 8, the main capacitor and trim bit 3.

The drawn units are the description's exactly, so the first two pass in every case. Of the 39 cases of the third, 35 pass. The four below miss because CJSW does not scale with the corner (see Corners), and they stay in as strict expected failures.

.. list-table::
   :header-rows: 1

   * - corner
     - cell and branch
     - fractional cell
     - error (grid steps)
   * - bcs
     - lpf5_caps1 c1 (from vin)
     - 2.83 µm
     - 1.46
   * - bcs
     - lpf5_caps1 c2 and c3 (from int1)
     - 2.04 µm
     - 1.03
   * - bcs
     - lpf5_caps5 c1 (from int4)
     - 3.39 µm
     - 1.20

At typical the largest error is 0.46 of a step. A test that runs without sign-off takes one unit of the integrating capacitor or of a branch out of a stand-in for the extracted netlist of ``lpf5_caps3``, and the comparison finds the miss at every corner.

Trim bits
~~~~~~~~~

``tests/test_extracted_arrays.py`` holds every trim bit of both banks, in both halves and at typical, bcs and wcs, to three limits of ``goplas/trim_bank.py``. A bit's drawn value must be within one 5 nm step of the record's ``value_f`` at that corner, and its ratio to the integrating capacitor within that step over the integrating capacitor. From bit 1 up, a bit over the bit below it must be 2 within 1.5 steps over the lower bit. The sizing stage rounds every bit to the nearest step of its own ideal share, so a bit can be half a step off and twice the bit below it one step off. The command prints the table, and the figures below are from it at commit 3ce705f::

    .venv/bin/python -m goplas.trim_bank build/lpf5/design.json build/extracted

All 48 bit halves hold the record's values and ratios exactly, because the drawn cells are those of the description. Of the 18 binary cases (each of them both halves), 15 pass, and the three below miss at bcs for the same reason as the branches above, so they stay in as strict expected failures. The largest error at typical is 1.00 step, for bit 3 of ``lpf5_caps3`` over bit 2.

.. list-table::
   :header-rows: 1

   * - corner
     - cell and bit
     - cells
     - error (grid steps)
   * - bcs
     - lpf5_caps3 bit 1 over bit 0
     - 9.8 µm over 4.875 µm
     - −1.82
   * - bcs
     - lpf5_caps3 bit 2 over bit 1
     - 19.65 µm over 9.8 µm
     - −1.82
   * - bcs
     - lpf5_caps2 bit 2 over bit 1
     - 17.06 µm over 8.505 µm
     - −1.82

Tests on stand-in arrays (``tests/test_trim_bank.py``) change bit 3's cell by ±4 nm and ±6 nm, where only the 6 nm cases fail, and lengthen bit 0 by three steps, which only the ratio of bit 1 to bit 0 catches. A missing or garbled ``sizing.trim``, a bank that disagrees with ``sizing.arrays``, a bit with no unit in one half, a bit with its plates swapped and a missing netlist all fail with one line.

The MIM cells are not the whole bit. The wiring from each bank plate to vg adds to its bit while the bit is set, and the figures of Parasitic coupling put it at 3.6 to 8.5 fF for every bit. That is 2.1% of bit 0 in ``lpf5_caps3`` and 2.4% in ``lpf5_caps2`` but only 0.5 to 0.7% of bit 3, so with the wiring the step from code 7 to code 8 is 2.9% (integrator 3) and 4.6% (integrator 2) below the mean step in capacitance. At an LSB of 0.465% of the edge that is about 0.016% of the edge, well inside the 0.43 to 0.5% window, and no code step changes sign.

Parasitic coupling
~~~~~~~~~~~~~~~~~~

Whether a capacitance between two nets of an array matters depends on what the nets do during a charge transfer. vg is a virtual ground, and sh is on vg in the transfer phase and on vcm in the other, so both stay at the common mode. vss and the substrate are fixed. out and every a<m> are driven, by the OTA and by the switches to a source or to vcm. A capacitance between two nets that stay at fixed voltages, between two driven nets, or from a driven net to ground, carries no signal charge and only loads a driver. A capacitance between a driven net and vg or sh enters a signal path, in one of four ways.

- Between out and vg it adds to the integrating capacitor.
- Between a<m> and sh it adds to branch m.
- Between a<m> and vg it is an unswitched path from the input plate into the virtual ground. It passes the change of a<m> at every switching edge straight to the output, with no integration.
- Between out and sh it is charged from the output in one phase and dumped into vg in the other, like a small damping branch.

The table lists every coupling of the positive half that enters a signal path, from ``.venv/bin/python -m goplas.layout.array_report coupling build/extracted/lpf5_caps<k>.spice`` on the extracted netlists of Drawn ratios (``lpf5_caps2`` and ``lpf5_caps3`` at commit 3ce705f). The negative half has the same values. The share is of the capacitor that the coupling adds to, and for the unswitched path of the branch whose plate drives it.

.. list-table::
   :header-rows: 1

   * - cell
     - out–vg
     - out–sh
     - a<m>–sh
     - a<m>–vg
   * - lpf5_caps1
     - 47.90 fF, 0.280% of Cint
     - 7.79 fF, 0.046% of Cint
     - a1 4.22 fF (0.471%), a2 4.35 fF (0.500%), a3 4.02 fF (0.463%), a4 4.85 fF (0.329%)
     - a1 3.33 fF (0.371%), a2 0.79 fF (0.090%), a3 4.25 fF (0.488%), a4 3.33 fF (0.226%)
   * - lpf5_caps2
     - 69.87 fF, 0.278% of Cint
     - 8.57 fF, 0.034% of Cint
     - a1 3.52 fF (0.292%), a2 2.88 fF (0.362%)
     - a1 2.29 fF (0.190%), a2 1.75 fF (0.220%)
   * - lpf5_caps3
     - 77.61 fF, 0.268% of Cint
     - 1.56 fF, 0.005% of Cint
     - a1 3.66 fF (0.300%), a2 2.35 fF (0.295%)
     - a1 1.98 fF (0.162%), a2 0.44 fF (0.056%)
   * - lpf5_caps4
     - 67.19 fF, 0.304% of Cint
     - 2.77 fF, 0.013% of Cint
     - a1 3.35 fF (0.327%), a2 2.41 fF (0.302%)
     - a1 2.41 fF (0.236%), a2 2.41 fF (0.302%)
   * - lpf5_caps5
     - 42.22 fF, 0.269% of Cint
     - 8.79 fF, 0.056% of Cint
     - a1 5.51 fF (0.322%), a2 2.67 fF (0.335%), a3 2.91 fF (0.364%)
     - a1 3.74 fF (0.218%), a2 1.80 fF (0.226%), a3 1.79 fF (0.225%)

Couplings across the halves that enter a signal path are at most 0.04 fF in every array, which is below 0.001% of an integrating capacitor. The largest coupling across the halves is between shp and shn (0.4 to 1.4 fF), and both of those nets stay at the common mode. The largest of the harmless ones are those to the substrate and to vss (215 fF from outp to the substrate in ``lpf5_caps3``, and 108 fF from vgp), the couplings between out and the input and trim plates (24.5 fF from a1p to outp in ``lpf5_caps1``, 30.3 fF from t3p to outp in ``lpf5_caps3``), up to 15.8 fF between two trim plates, and up to 18.1 fF between vg and sh of one half.

A trim plate is on out while its bit is set and on vcm while it is clear, so it is driven. Its coupling to vg adds to its bit while the bit is set, and while the bit is clear it only loads the virtual ground from vcm.

.. list-table::
   :header-rows: 1

   * - cell
     - t0–vg
     - t1–vg
     - t2–vg
     - t3–vg
   * - lpf5_caps2
     - 3.57 fF (2.41% of bit 0)
     - 3.59 fF (1.21%)
     - 4.04 fF (0.68%)
     - 5.46 fF (0.46%)
   * - lpf5_caps3
     - 3.66 fF (2.15% of bit 0)
     - 3.93 fF (1.15%)
     - 4.51 fF (0.66%)
     - 8.49 fF (0.62%)

Most of the coupling across one capacitor is TopMetal1 at the rim of each top plate and on its leads, which Magic books as wiring over the Metal5 bottom plate, as in the demonstrator. Because it adds 0.27 to 0.30% to the integrating capacitor and 0.29 to 0.50% to each branch, it moves the drawn ratios by at most +0.22%. The unswitched paths are 0.06 to 0.49% of their branch.

Tests
~~~~~

``tests/test_layout_integrator_array.py`` draws the five arrays of the record's ``sizing.arrays``, from a record that ``goplas design`` writes for the test session, through stand-in netlists of the form that xschem writes, with no call to sign-off. It checks the centroids against each half's centre, the mirrored halves, the fractional cells beside the centre line, a traced net for every MIM and a label for every port. Each own check is given a case just past its limit: a centroid 6 nm off, a unit moved by one grid step in either half, a fractional cell one column out, and a MIM on the wrong net, untraced or missing. A layout whose Metal4 trunks lose their Via4, or whose core dummy loses its TopVia1, fails its trace. Core dummies are drawn only where the units fill no core, and a unit count that needs four pairs of them fails until the limit is raised. The refusals above each have a case. Further tests hold the committed schematics equal to what the script writes from the record now, and hold each coupling's effect the same in either order of its nets.

z-domain of the extracted arrays
--------------------------------

The z-domain analysis solves the filter again with the capacitors that the layout really holds. It reads the five extracted array netlists that ``signoff extract`` writes (``build/extracted/lpf5_caps1.spice`` to ``lpf5_caps5.spice``), turns every cap_cmim unit into its value with the kit's model at one capacitor corner (see Capacitor model), and keeps every wiring capacitor that Magic extracted between the array's nets and to ground. The switches, their phases and the amplifiers come from the design record, so the network is the record's own network with the drawn capacitors in place of the recorded ratios. Switches are ideal and amplifiers are ideal voltage-controlled sources, as in the record's analysis.

Nets of an array
~~~~~~~~~~~~~~~~

Each array is one half of the integrator mirrored into the other, and its nets carry the suffix p or n. The reader maps them to the nodes of the record's network of integrator k.

.. list-table::
   :header-rows: 1

   * - array net
     - node of the record's network
     - meaning
   * - vgp, vgn
     - i\ *k*\ n, i\ *k*\ p
     - virtual grounds; vgp is the one that ci\ *k*\ p ties to o\ *k*\ p
   * - outp, outn
     - o\ *k*\ p, o\ *k*\ n
     - amplifier outputs
   * - a\ *m*\ p, a\ *m*\ n
     - a\ *k*\ _\ *m*\ p, a\ *k*\ _\ *m*\ n
     - input-side plate of branch *m*
   * - shp, shn
     - b\ *k*\ p, b\ *k*\ n
     - virtual-ground-side plate shared by every branch of the half
   * - vss, untied_substrate
     - ground
     - dummies, substrate and shields

In the record's network every branch has its own virtual-ground-side plate with two switches. Each of those plates goes to the virtual ground in the integrator's transfer phase and to ground in the other phase, whatever the branch, so all of them sit in the same node group in both phases. Joining them into one node with one pair of switches therefore changes no charge equation. ``tests/test_extracted_network.py`` shows this on the lpf5 record network, with and without plate and amplifier strays: the response agrees to 10\ :sup:`−12` and every noise transfer to 10\ :sup:`−9`, with 72 switches in place of 104.

Each unit is assigned to the capacitor whose two nets it joins, and its top plate must sit on the net that the record gives as that capacitor's top (vg for the integrating capacitor, sh for a branch). A unit with both plates on ground is a dummy. The reader refuses, with one line naming the file and line or net, a missing or empty netlist, a file that is not UTF-8, a missing or misnamed ``.subckt`` or ``.ends``, a device model other than cap_cmim, a cap_cmim without ``w`` or ``l``, any element other than cap_cmim units, capacitors and signoff's substrate tie, a negative capacitor, a net that the record does not know, a unit between nets that no capacitor of the record joins, a unit with its top plate on the wrong side, and a capacitor with no unit in one half. A missing netlist names the command that writes it, for example ``run make, then signoff extract signoff/lpf5.toml lpf5_caps3``.

The array descriptions come from ``sizing.arrays`` of the record: for each integrator the cell name, the unit's size, and for each capacitor its nets, its source and its decomposition into whole units and a fractional cell of the unit's width. The reader holds each description to the record's integrators (one integrating capacitor, one branch capacitor for each branch with the same source, in order) and refuses a garbled one.

Method
~~~~~~

From the network the analysis takes the untrimmed edge (3.01 dB below DC, no correction applied), the half-power edge, the loss at 2 kHz and the DC gain with its sign, by the searches of the record's own analysis.

The comparison with the ideal Butterworth magnitude runs on 200 points up to 2 kHz against the fifth-order response with its −3 dB point at 1 kHz. The largest difference is split in two parts. The edge part is the difference between the Butterworth responses at the network's own half-power edge and at 1 kHz, which the trim takes out. The shape part is the difference from the Butterworth response at the network's own edge, which is the sampled-data ladder's own error and any change of shape from the parasitics. The limit is 0.05 dB on the shape, and an edge part above that is explained by the untrimmed edge.

The ngspice comparison renders the same network with ideal switches (sw, 1 kΩ on) and E amplifiers of gain 10\ :sup:`6`, with the same gain in the z-domain model, and reads three tones of 500 Hz, 1 kHz and 2 kHz after 800 settling periods over a window of 400. The tolerance at each tone is 0.05 dB and 0.5°. A factor of 2 on one capacitor is 6 dB, far outside it. A branch moved to the other phase can leave the magnitude alone, which is why the phase is held too. On the damped single-integrator case the tests plant both faults in the ngspice copy only: the doubled input branch misses at every tone by about 6 dB, and the input branch that samples in the transfer phase inverts the input, so its magnitude agrees and every tone misses by its phase.

For the dropped-unit clearance of review finding R4 we take the first whole unit of integrator 3's branch from V2 (source int2) out of half p of the drawn array, as the layout fault does, and compute the untrimmed edge again. It must leave the 980 to 1020 Hz window of the edge_untrimmed row.

Extracted response
~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m goplas.extracted_network designs/lpf5.toml --netlists build/extracted --corner typ`` reads the five extracted arrays of Drawn ratios, with their 278 wiring capacitors, and prints the figures below. The bcs and wcs columns come from the same command with ``--corner bcs --no-ngspice`` and ``--corner wcs --no-ngspice``, and the last column is the record's quantised design (see Quantised design).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - bcs
     - wcs
     - record, typ
   * - untrimmed edge
     - 1000.489 Hz (+0.049%)
     - 1000.689 Hz (+0.069%)
     - 1000.325 Hz (+0.032%)
     - 999.971 Hz
   * - loss at 2 kHz
     - 30.066 dB
     - 30.061 dB
     - 30.071 dB
     - 30.080 dB
   * - DC gain
     - −6.023 dB, sign +1
     - −6.023 dB, sign +1
     - −6.023 dB, sign +1
     - −6.019 dB, sign +1
   * - largest difference from Butterworth up to 2 kHz, at 2 kHz
     - −0.0410 dB
     - −0.0465 dB
     - −0.0365 dB
     -
   * - edge part of it
     - −0.0212 dB
     - −0.0299 dB
     - −0.0141 dB
     -
   * - shape part of it
     - −0.0198 dB
     - −0.0166 dB
     - −0.0224 dB
     -
   * - edge with unit X84 dropped
     - 910.135 Hz (−9.03%)
     - 910.271 Hz (−9.04%)
     - 910.025 Hz (−9.03%)
     -

The wiring capacitance raises the untrimmed edge by 0.052% over the quantised design, far inside the ±2% window, and the edge moves by +0.020% at bcs and −0.016% at wcs through the fixed perimeter term. The extracted response stays within 0.05 dB of the ideal Butterworth magnitude up to 2 kHz at every corner, before any trim. At typ, −0.021 dB of the −0.041 dB at 2 kHz is the edge offset (the network's own −3 dB point lies at 1000.489 Hz) and −0.020 dB is the shape of the sampled-data ladder, which comes from the damping terms that are not LDI pairs and from the sampled integrators. The same arrays without their wiring capacitors (see Stand-in arrays) give 999.971 Hz, 30.080 dB and a shape of −0.0287 dB, so the wiring also takes 0.009 dB off the shape error at 2 kHz.

The ngspice run of the same extracted network with ideal switches and VCVS amplifiers agrees with the z-domain at all three tones, against a tolerance of 0.05 dB and 0.5°.

.. list-table::
   :header-rows: 1

   * - tone
     - z-domain
     - ngspice
     - difference
     - phase difference
   * - 500 Hz
     - −6.0255 dB
     - −6.0255 dB
     - 0.0000 dB
     - −0.0009°
   * - 1 kHz
     - −9.0225 dB
     - −9.0225 dB
     - 0.0000 dB
     - −0.0020°
   * - 2 kHz
     - −36.0890 dB
     - −36.0890 dB
     - 0.0000 dB
     - −0.0039°

Taking one whole unit (X84) out of the positive half of integrator 3's branch from int2 moves the untrimmed edge to 910.135 Hz (−9.03%), outside 980 to 1020 Hz, because that branch is one unit and a 15.365 µm cell. A dropped unit therefore can't pass unnoticed (design review R4). The command's drawn-ratio summary finds all 36 capacitor halves within their step of the record's decomposition at each of the three corners (108 cases). With ``--ratios`` it also lists every branch ratio of both halves at the three corners. The vin branch of integrator 1, for example, is 0.052405 at typ, 0.052415 at bcs and 0.052396 at wcs, each equal to the description's ratio at that corner to the six digits printed.

``tests/test_extracted_arrays.py`` holds these figures in the ``extracted`` stage: every drawn value and ratio within its step at typ, bcs and wcs, the untrimmed edge within 980 to 1020 Hz, the DC gain positive and within 0.3 dB of −6.02 dB, at least 28 dB at 2 kHz, the Butterworth shape within 0.05 dB, the ngspice tones within 0.05 dB and 0.5°, and the dropped unit outside the window. A missing record, missing descriptions or a missing netlist fails the tests with the command to run, and never skips them.

Stand-in arrays
~~~~~~~~~~~~~~~

``python -m goplas.provisional_arrays RECORD FOLDER`` writes the five arrays in extracted form straight from the record's ``sizing.arrays``, every unit its own cap_cmim, with a ring of dummies and no wiring capacitance, and a copy of the record beside them. The tests of the extracted path run on these stand-ins, so they need no sign-off run. Given a record without ``sizing.arrays``, the module falls back to a 15 µm unit and the record's corrected ratios, a rule that ignores the least MIM side and serves only those tests.

The figures without wiring in Extracted response come from ``.venv/bin/python -m goplas.provisional_arrays build/lpf5/design.json build/stand_in``, then ``.venv/bin/python -m goplas.extracted_network designs/lpf5.toml --netlists build/stand_in --record build/stand_in/design.json``. On these arrays the extracted path gives the response of the record's network with the quantised ratios to 10\ :sup:`−9` (``tests/test_extracted_network.py``).

Command
~~~~~~~

.. list-table::
   :header-rows: 1

   * - command or function
     - use
   * - ``python -m goplas.extracted_network SPEC --netlists FOLDER [--record RECORD] [--corner typ|bcs|wcs] [--no-ngspice] [--ratios]``
     - prints the figures at every corner, both comparisons, the dropped unit and the drawn-ratio summary; the record defaults to ``build/<name>/design.json`` and must come from SPEC
   * - ``python -m goplas.provisional_arrays RECORD FOLDER``
     - stand-in arrays in extracted form and a record copy with their descriptions
   * - ``goplas.extracted_network.extracted_network(integrators, descriptions, netlists, model)``
     - the filter network of the extracted arrays
   * - ``kit_model(corner)``, ``read_array_netlist(path, cell)``, ``array_descriptions(record)``
     - cap_cmim at a corner, one extracted array, the record's descriptions
   * - ``figures``, ``butterworth_comparison``, ``ngspice_comparison``, ``dropped_unit_figure``, ``drawn_ratio_rows``
     - the figures and checks above
