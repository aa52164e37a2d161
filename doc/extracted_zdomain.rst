z-domain of the extracted arrays
================================

The z-domain analysis solves the filter again with the capacitors that the layout really holds. It reads the five extracted array netlists that ``signoff extract`` writes (``build/extracted/lpf5_caps1.spice`` to ``lpf5_caps5.spice``), turns every cap_cmim unit into its value with the kit's model at one capacitor corner, and keeps every wiring capacitor that Magic extracted between the array's nets and to ground. The switches, their phases and the amplifiers come from the design record, so the network is the record's own network with the drawn capacitors in place of the recorded ratios. Switches are ideal and amplifiers are ideal voltage-controlled sources, as in the record's analysis.

Capacitor values
----------------

The kit's ``cap_cmim`` subcircuit passes ``l/sf`` and ``w/sf`` with ``sf = 1E-6`` to the ``cmim_core`` model, so its area and perimeter terms work in micrometres:

.. math::

   C = C_J\,w\,l + 2\,C_{JSW}\,(w + l)

``C_J`` is ``cap_carea`` of the corner's section in cornerCAP.lib and ``C_JSW`` is the 40E-18 written into ``cmim_core`` in capacitors_mod.lib. The reader takes both numbers from those two files and refuses a kit where either is missing or where the subcircuit no longer scales by ``sf``. A test holds the formula to an ngspice AC run of cap_cmim at all three corners within 10\ :sup:`−6`, for a whole unit, a 7.955 µm cell and a 0.215 µm cell.

.. list-table::
   :header-rows: 1

   * - corner
     - C\ :sub:`J` (fF/µm²)
     - C\ :sub:`JSW` (fF/µm)
     - 15 x 15 µm unit
   * - typ
     - 1.5
     - 0.04
     - 339.90 fF
   * - bcs
     - 1.35
     - 0.04
     - 306.15 fF
   * - wcs
     - 1.65
     - 0.04
     - 373.65 fF

Note that the corner scales only the area term. ``cap_cpara`` of cornerCAP.lib scales the kit's ``cparasitic`` subcircuit and not ``cmim_core``, so the perimeter term stays at every corner, and a ratio of two capacitors holds across corners only where both have the same share of perimeter. A short fractional cell has a much larger share than a whole unit, so a capacitor with one grows against its integrating capacitor at bcs and shrinks at wcs. On the provisional arrays below the largest such move is integrator 1's input branch with its 420 nm cell, 0.052405 at typ and 0.052424 at bcs (3.6 x 10\ :sup:`−4` of its value, from the ``--ratios`` table of the command given there), and the edge moves by less than 0.01%. The wiring capacitors keep their extracted values at every corner.

Nets of an array
----------------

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

Figures
-------

From the network the analysis takes the untrimmed edge (3.01 dB below DC, no correction applied), the half-power edge, the loss at 2 kHz and the DC gain with its sign, by the searches of the record's own analysis.

The comparison with the ideal Butterworth magnitude runs on 200 points up to 2 kHz against the fifth-order response with its −3 dB point at 1 kHz. The largest difference is split in two parts. The edge part is the difference between the Butterworth responses at the network's own half-power edge and at 1 kHz, which the trim takes out. The shape part is the difference from the Butterworth response at the network's own edge, which is the sampled-data ladder's own error and any change of shape from the parasitics. The limit is 0.05 dB on the shape, and an edge part above that is explained by the untrimmed edge.

The ngspice comparison renders the same network with ideal switches (sw, 1 kΩ on) and E amplifiers of gain 10\ :sup:`6`, with the same gain in the z-domain model, and reads three tones of 500 Hz, 1 kHz and 2 kHz after 800 settling periods over a window of 400. The tolerance at each tone is 0.05 dB and 0.5°. A factor of 2 on one capacitor is 6 dB, far outside it. A branch moved to the other phase can leave the magnitude alone, which is why the phase is held too. On the damped single-integrator case the tests plant both faults in the ngspice copy only: the doubled input branch misses at every tone by about 6 dB, and the input branch that samples in the transfer phase inverts the input, so its magnitude agrees and every tone misses by its phase.

For the dropped-unit clearance of review finding R4 we take the first whole unit of integrator 3's branch from V2 (source int2) out of half p of the drawn array, as the layout fault does, and compute the untrimmed edge again. It must leave the 980 to 1020 Hz window of the edge_untrimmed row.

The drawn-ratio test values every capacitor half at typ, bcs and wcs from the extracted units and from the record's decomposition. The drawn value must be within one 5 nm step of the fractional cell's length of the recorded value, which is (C\ :sub:`J`\ w + 2 C\ :sub:`JSW`) times 5 nm, 0.113 fF at typ. Every ratio of a branch to its integrating capacitor must be within that step over the integrating capacitor. The tests change the fractional cell of integrator 3's int2 branch by ±4 nm and ±6 nm and that of its integrating capacitor by 6 nm, and only the 6 nm cases fail.

Provisional arrays
------------------

Until the signed-off arrays exist, ``python -m goplas.provisional_arrays RECORD FOLDER`` writes extracted-form netlists of all five arrays from a record, every unit its own cap_cmim and no wiring capacitance, with a ring of dummies, and a copy of the record with their descriptions. When the record has ``sizing.arrays`` it uses them, and otherwise it makes each integrator's smallest branch one whole unit and every other capacitor its corrected ratio of the integrating capacitor, with the fractional cell's length rounded to 5 nm. This rule ignores the kit's 1.14 µm minimum MIM width (rule Mim.a), so several of its fractional cells (215 to 420 nm) could not be drawn. It serves the tests of the extracted path, not the layout.

On this set the extracted path gives exactly the response of the record's network with the quantised ratios (to 10\ :sup:`−9`), and the edge, the 2 kHz loss and the DC gain stay within the first-order bound of the quantisation (each figure's slope against each branch ratio times that ratio's rounding, summed in magnitude) of the record's own figures.

These figures come from the commands below at commit 0a565a0.

.. code-block:: text

   .venv/bin/python -m goplas.provisional_arrays build/lpf5/design.json build/provisional
   .venv/bin/python -m goplas.extracted_network designs/lpf5.toml --netlists build/provisional \
       --record build/provisional/design.json --ratios

.. list-table::
   :header-rows: 1

   * - array
     - ci
     - branches (source, whole units and fractional cell)
   * - lpf5_caps1
     - 19 + 10 210 nm
     - vin 1 + 420 nm, int1 1, int1 1, int2 1 + 10 420 nm
   * - lpf5_caps2
     - 33 + 220 nm
     - int1 1 + 7 650 nm, int3 1
   * - lpf5_caps3
     - 38 + 215 nm
     - int2 1 + 7 925 nm, int4 1
   * - lpf5_caps4
     - 27 + 10 290 nm
     - int3 1 + 4 205 nm, int5 1
   * - lpf5_caps5
     - 19 + 10 210 nm
     - int4 2 + 2 195 nm, int5 1, int5 1

.. list-table::
   :header-rows: 1

   * - capacitor corner
     - untrimmed edge
     - loss at 2 kHz
     - DC gain
   * - typ
     - 999.998 Hz
     - 30.079 dB
     - −6.019 dB, sign +1
   * - bcs
     - 1000.091 Hz
     - 30.076 dB
     - −6.014 dB
   * - wcs
     - 999.922 Hz
     - 30.082 dB
     - −6.024 dB

The record's network gives 1000.000 Hz, 30.080 dB and −6.021 dB. The difference at typ is the rounding of the fractional cells, and the spread between corners is the fixed perimeter term described above.

Against the Butterworth magnitude the largest difference up to 2 kHz is −0.0282 dB at 2 kHz, of which +0.0001 dB is the edge part and −0.0283 dB the shape. This is the record network's own −0.028 dB at 2 kHz, which comes from the damping terms that are not LDI pairs and from the sampled integrators.

.. list-table::
   :header-rows: 1

   * - tone
     - z-domain
     - ngspice
     - difference
     - phase difference
   * - 500 Hz
     - −6.0227 dB
     - −6.0227 dB
     - 0.0000 dB
     - −0.0004°
   * - 1 kHz
     - −9.0299 dB
     - −9.0299 dB
     - 0.0000 dB
     - −0.0008°
   * - 2 kHz
     - −36.0985 dB
     - −36.0985 dB
     - 0.0000 dB
     - −0.0015°

With unit X39 taken out of half p of lpf5_caps3, the int2 branch of that half keeps only its 7.925 µm cell, and the untrimmed edge falls to 902.564 Hz (−9.74%), well outside 980 to 1020 Hz. The drawn-ratio test finds all 108 capacitor halves within their step at the three corners.

Signed-off arrays
-----------------

``tests/test_extracted_arrays.py`` runs the same figures on ``build/extracted/lpf5_caps*.spice`` and on ``sizing.arrays`` of ``build/lpf5/design.json``. It requires every drawn value and ratio within its step at typ, bcs and wcs, the untrimmed edge within 980 to 1020 Hz, the DC gain positive and within 0.3 dB of −6.02 dB, at least 28 dB at 2 kHz, the Butterworth shape within 0.05 dB, the ngspice tones within 0.05 dB and 0.5°, and the dropped unit outside the window. A missing record, missing descriptions or a missing netlist fails the tests with the command to run, and never skips them. Its figures go here once ``signoff extract`` has written the five arrays.

Command
-------

.. list-table::
   :header-rows: 1

   * - command or function
     - use
   * - ``python -m goplas.extracted_network SPEC --netlists FOLDER [--record RECORD] [--corner typ|bcs|wcs] [--no-ngspice] [--ratios]``
     - prints the figures at every corner, both comparisons, the dropped unit and the drawn-ratio summary; the record defaults to ``build/<name>/design.json`` and must come from SPEC
   * - ``python -m goplas.provisional_arrays RECORD FOLDER``
     - provisional extracted-form arrays and a record copy with their descriptions
   * - ``goplas.extracted_network.extracted_network(integrators, descriptions, netlists, model)``
     - the filter network of the extracted arrays
   * - ``kit_model(corner)``, ``read_array_netlist(path, cell)``, ``array_descriptions(record)``
     - cap_cmim at a corner, one extracted array, the record's descriptions
   * - ``figures``, ``butterworth_comparison``, ``ngspice_comparison``, ``dropped_unit_figure``, ``drawn_ratio_rows``
     - the figures and checks above
