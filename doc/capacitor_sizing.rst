Capacitor sizing
================

Every capacitor of lpf5 is built from one square cap_cmim unit. The sizing stage (``goplas.sizing``) picks that unit from two lower bounds, one set by kT/C noise and one by matching, and takes the larger. It then writes each integrator's capacitors as a whole number of units plus at most one fractional cell, and it computes the z-domain response of the quantised capacitors. ``goplas design`` runs it after the z-domain stage and stores the result under ``sizing`` in the design record.

Unless a line says otherwise, the figures on this page come from ``.venv/bin/python -m goplas.cli design designs/lpf5.toml`` at commit b1f34a2 and are read from ``build/lpf5/design.json``.

Capacitor model
---------------

The kit's cap_cmim is the capacitor model cmim_core with an area term and a perimeter term,

.. math::

   C = CJ \cdot w l + CJSW \cdot 2 (w + l),

with w and l in µm. CJ is ``cap_carea``, which is 1.5 fF/µm² at typ. Of the two terms, cornerCAP scales only ``cap_carea``, by 0.9 at bcs and 1.1 at wcs. The kit's CJSW is fixed. It is written as 40E-18 in the model card, and because the cap_cmim subcircuit passes w and l in µm it acts as 40 aF/µm at every corner. The plan assumed that both terms scale alike. They do not, and a cell's share of a unit therefore moves slightly between corners (see Corners below). The record says so in ``sizing.model``, and an ngspice run of a 23 x 4.6 µm cell in ``tests/test_sizing.py`` reads 0.15% more at bcs than 0.9 times its typ value. TC1 = 3.6 ppm/K and TC2 = 2 ppb/K² raise every value by 0.037% at 125 °C.

.. list-table::
   :header-rows: 1

   * - corner
     - CJ
     - CJSW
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

The unit capacitor
------------------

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

The unit is the smallest square of whole-µm side that meets both bounds. kT/C is the larger bound, and the unit is 23 x 23 µm, 797.2 fF at typ. The plan's first estimate of about 0.34 pF for the kT/C bound does not hold at 52 µV. The demonstrator's 15 µm unit (306 fF at slow_hot) would give about 77 µVrms of kT/C noise with every integrator at its least scale.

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
----------------------------------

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
------------------------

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
-------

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

Every branch that misses has a short cell (2.04 to 3.39 µm), which carries the largest perimeter share. When CJ falls by 10% at bcs and CJSW stays, such a branch loses less than the units, and its ratio rises by 0.96 to 1.06 steps. At wcs it falls by 0.79 to 0.86 of a step. For a cell of about 2 µm the shift at bcs alone is more than one step, so the branches with a 2.04 µm cell miss there. For the others, the shift adds to the rounding of the cell's length at typ, up to half a step either way, and that rounding decides the corner at which they miss. The int3 branch of integrator 2, for example, is 0.44 of a step low at typ and 1.28 steps low at wcs. The effect on the filter is small, because the quantised edge moves by only +0.011% at bcs and −0.015% at wcs from the z-domain edge. Rounding a cell to the other neighbouring grid point does not mend it either. The best choice of rounding for each cell of an integrator, its integrating capacitor's included, still leaves a ratio more than one step away in integrators 1, 2, 3 and 5, the farthest being the vin branch of integrator 1 at 1.31 steps at wcs.

Quantised design
----------------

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
----------

The whole filter, with active and dummy units of both halves, must stay within 600 units (design review R5). The dummies depend on the arrays that the layout draws, so the stage estimates them by a stated rule: each integrator's array holds both halves, its core is the smallest grid of n x n or n x (n + 1) sites that holds its units and fractional cells (a cell takes a site of its own), and a ring of one site surrounds the core. Empty core sites and the ring are dummies. The count is an estimate until it is reconciled with the drawn arrays.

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

The 566 sites are 346 active ones (316 units and 30 fractional cells) and an estimated 220 dummies, within the limit with 34 to spare. The trim banks of step 4 are not counted yet. A design that needs more is still built, with the excess recorded in ``sizing.unit_count.excess`` and a failing flag. For example, a copy of ``designs/lpf5.toml`` with ``clock.period = 2e-6`` (500 kHz) needs 2042 units, and at the same commit ``goplas design`` and ``goplas check`` on it both print this line.

.. code-block:: text

   goplas: miss: sizing.unit_count.total = 2042 units (active and dummy units of the whole filter, dummies estimated, 1442 over the limit), limit at most 600 units; key clock.period

Array input
-----------

``sizing.arrays`` holds one object per integrator for the array layout, with the capacitors of one half (the other half is the mirror image). The cell is named ``lpf5_caps<k>``, and ``unit`` gives the MIM's w and l in nm. Each capacitor gives its name, its role, its whole units and the length in nm of its fractional cell (0 for none).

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

Checks
------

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
