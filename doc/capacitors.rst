Capacitors
==========

Integrator arrays
-----------------

Every integrator of lpf5 keeps all of its capacitors in one array cell, ``lpf5_caps1`` to ``lpf5_caps5``. A cell holds both halves of the differential integrator, each with its integrating capacitor and its branch capacitors, and a ring of dummy units around both. The capacitors are whole cap_cmim units of 15 µm by 15 µm plus at most one fractional cell each, which has the unit's width and a shorter length.

The arrays are generated from a description with one object for each integrator. The sizing stage will write it into the design record as ``sizing.arrays``. Until then the build reads ``tests/cases/arrays_provisional.json``, which ``python tests/cases/arrays_provisional.py build/lpf5/design.json tests/cases/arrays_provisional.json`` writes from the record's ``ratio_corrected`` branches. There each integrator's smallest branch is one unit, its integrating capacitor is one over the smallest ratio, and each fractional cell's length comes from the kit's area-plus-perimeter model at typical, rounded to the 5 nm grid. An object looks like this::

    {"integrator": 3, "cell": "lpf5_caps3",
     "unit": {"w_nm": 15000, "l_nm": 15000},
     "capacitors": [
       {"name": "ci", "role": "integrating", "top": "vg", "bottom": "out", "units": 38, "fraction_l_nm": 0},
       {"name": "c1", "role": "branch", "source": "int2", "top": "sh", "bottom": "a1", "units": 1, "fraction_l_nm": 7925},
       {"name": "c2", "role": "branch", "source": "int4", "top": "sh", "bottom": "a2", "units": 1, "fraction_l_nm": 0}]}

It describes one half, and the other half is its mirror image. The Makefile names the description in ``ARRAY_DESCRIPTION``, and the build goes from it to the layouts in three steps::

    python cells/write_arrays.py tests/cases/arrays_provisional.json build/arrays
    make build/spice/lpf5_caps3.spice
    python -m goplas.layout.integrator_array build/spice/lpf5_caps3.spice build/gds/lpf5_caps3.gds

The first step types out one xschem schematic and symbol for each array. The committed ``cells/lpf5_caps<k>.sch`` and ``.sym`` were written by the same command with ``cells`` as the folder, and their first text line says so. Every unit is its own instance of the kit's ``sg13g2_pr/cap_cmim.sym``, as a vector instance such as ``CIP[1:38]``, the fractional cell is an instance of its own with its ``l`` (``C1PF``), and no instance has an ``m`` above 1. The ``[[rebuilt]]`` entries of ``signoff/lpf5.toml`` hold the committed files equal to the ones that ``make`` writes into ``build/arrays``. The layout generator reads only the netlist that xschem writes, so it draws whatever unit size and counts the schematic holds.

Ports
-----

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
   * - vss
     - both plates of every dummy
     - Metal4
     - ring around the array, pin at its lower left corner

The top plate is cap_cmim's first terminal, on the TopMetal1 side. Each port is a pin shape on the pin datatype of its metal with its name as text, in the top cell. The port order of each subcircuit is that of the ``[[cell]]`` entries in ``signoff/lpf5.toml``.

Floorplan
---------

Each half has a core of unit sites in which every capacitor of two or more units is point-symmetric about the core's centre, so its centroid lies on that centre and a linear gradient in any direction moves all of them alike. A capacitor with an odd count takes the centre site, which is why only one capacitor of a half may have an odd count of three or more. Single units take the sites nearest the centre that the rest leaves, in pairs about the centre. The column next to the array's vertical centre line holds the fractional cells, centred in sites of their own, together with the single units that the core does not take, and the rest of that column holds dummies. The negative half is the mirror image of the positive half about the centre line, and a one-unit ring of dummies surrounds both.

The generator tries every core shape and every choice of the single units that the core takes, and keeps the one of least area, where a side longer than twice the other counts as that much more area. Two rules limit the choice. A row of a half may hold the bottom plates of at most two nets, because a row's units reach the Metal5 channels above and below it without crossing. The integrating capacitor's own net always counts as one of the two, so the units and fractional cells of different branches sit in different rows. Within the centre-line column the fractional cell of the integrating capacitor lies above those of the branches, so that their TopMetal1 lanes can share one track that splits between the trunks above and below.

The tables list the sites with the rows from the top. ``out`` marks a unit of the integrating capacitor (its bottom plate is on out), ``a1`` a unit of branch 1, a trailing ``f`` the fractional cell and ``D`` a dummy. The positive half lies on the left. Each table is the output of ``python -m goplas.layout.array_report placement build/spice/lpf5_caps<k>.spice`` at commit f7190c1.

``lpf5_caps1``

===  =  ===  ===  ===  ====  ====  ===  ===  ===  =
row  0  1    2    3    4     5     6    7    8    9
===  =  ===  ===  ===  ====  ====  ===  ===  ===  =
8    D  D    D    D    D     D     D    D    D    D
7    D  out  out  out  D     D     out  out  out  D
6    D  out  out  out  D     D     out  out  out  D
5    D  out  a1   out  outf  outf  out  a1   out  D
4    D  out  out  out  a2    a2    out  out  out  D
3    D  out  a4   out  a4f   a4f   out  a4   out  D
2    D  out  out  out  a3    a3    out  out  out  D
1    D  out  out  out  D     D     out  out  out  D
0    D  D    D    D    D     D     D    D    D    D
===  =  ===  ===  ===  ====  ====  ===  ===  ===  =

``lpf5_caps2``

===  =  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ==
row  0  1    2    3    4    5    6    7    8    9    10   11   12   13
===  =  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ==
8    D  D    D    D    D    D    D    D    D    D    D    D    D    D
7    D  out  out  out  out  out  D    D    out  out  out  out  out  D
6    D  out  out  out  out  out  D    D    out  out  out  out  out  D
5    D  out  out  a2   out  out  D    D    out  out  a2   out  out  D
4    D  out  out  out  out  out  a1f  a1f  out  out  out  out  out  D
3    D  out  out  a1   out  out  D    D    out  out  a1   out  out  D
2    D  out  out  out  out  out  D    D    out  out  out  out  out  D
1    D  out  out  out  out  out  D    D    out  out  out  out  out  D
0    D  D    D    D    D    D    D    D    D    D    D    D    D    D
===  =  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ==

``lpf5_caps3``

===  =  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ==
row  0  1    2    3    4    5    6    7    8    9    10   11   12   13
===  =  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ==
9    D  D    D    D    D    D    D    D    D    D    D    D    D    D
8    D  out  out  out  out  out  D    D    out  out  out  out  out  D
7    D  out  out  out  out  out  D    D    out  out  out  out  out  D
6    D  out  out  out  out  out  D    D    out  out  out  out  out  D
5    D  out  out  a2   out  out  D    D    out  out  a2   out  out  D
4    D  out  out  a1   out  out  a1f  a1f  out  out  a1   out  out  D
3    D  out  out  out  out  out  D    D    out  out  out  out  out  D
2    D  out  out  out  out  out  D    D    out  out  out  out  out  D
1    D  out  out  out  out  out  D    D    out  out  out  out  out  D
0    D  D    D    D    D    D    D    D    D    D    D    D    D    D
===  =  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ==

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

Size and unit count
-------------------

The counts are those of one half for the active units and of the whole cell for the dummies. The size is the bounding box that KLayout reads from ``build/gds/lpf5_caps<k>.gds`` and equals sign-off's ``area_um2`` figure of the run below.

.. list-table::
   :header-rows: 1

   * - cell
     - integrating capacitor (units, fractional l)
     - branches (units, fractional l)
     - dummies (ring, centre column)
     - sites
     - size (µm)
     - area (µm²)
   * - lpf5_caps1
     - 19, 10.21 µm
     - 1; 1; 1; 1, 10.42 µm
     - 34, 6
     - 90
     - 245.61 x 212.08
     - 52 089
   * - lpf5_caps2
     - 33
     - 1, 7.65 µm; 1
     - 42, 12
     - 126
     - 309.17 x 191.28
     - 59 138
   * - lpf5_caps3
     - 38
     - 1, 7.925 µm; 1
     - 44, 14
     - 140
     - 309.17 x 210.69
     - 65 139
   * - lpf5_caps4
     - 27, 10.29 µm
     - 1, 4.205 µm; 1
     - 38, 10
     - 110
     - 229.61 x 230.10
     - 52 833
   * - lpf5_caps5
     - 19, 10.21 µm
     - 2, 2.195 µm; 1; 1
     - 34, 6
     - 90
     - 237.61 x 212.08
     - 50 392

Together the five arrays take 279 592 µm², which is 56% of the 500 000 µm² of the area stretch row before any OTA, switch, trim bank, clock or bias circuit is placed. They hold 556 sites, 300 active units, 16 fractional cells and 240 dummies, against the budget of 600 units for the whole filter, and 123 393 µm² of MIM, 71% of the 174 800 µm² that MIM.gR recommends for a whole chip. The dummies are 43% of the sites, because the arrays are small and the ring grows with their perimeter.

Fractional cells
----------------

The shortest cell that the unit primitive can draw is 2.04 µm long. It holds one row of Vmim cuts under a top plate widened to the TopMetal1 minimum width (TM1.a, 1.64 µm), which still stays 0.2 µm inside the MIM. A fraction that needs a shorter cell can't be drawn, and the generator refuses it. The provisional description therefore rounds such a fraction to no cell or to the 2.04 µm cell, whichever is nearer in value, and lists it under ``rounded``. That happened three times. Branch 1 of integrator 1 (the input) is 1.0313 units and is drawn as 1.0, which lowers the filter's input gain by 3.0%. The integrating capacitors of integrators 2 and 3 are 33.018 and 38.018 units and are drawn as 33 and 38, which raises every branch ratio of those integrators by 0.055% and 0.047%. The sizing stage must choose its unit counts so that every fractional cell is either absent or at least 2.04 µm long.

A fractional cell shorter than 3.2 µm leads its top plate out through its long side, away from its bottom-plate lead, and then across to its TopMetal1 lane inside its own site. A straight lead would pass closer than MIM.e (0.6 µm) to the MIM's corners. The 2.195 µm cell of ``lpf5_caps5`` is drawn this way.

The kit's model gives a cap_cmim of sides w and l (in µm) the value cap_carea·w·l + 2·CJSW·(w + l). cornerCAP sets cap_carea to 1.5 fF/µm² at typical, 0.9 times that at bcs and 1.1 times at wcs, while CJSW stays 0.04 fF/µm (written as 40e-18 in ``capacitors_mod.lib``) at every corner. A fractional cell therefore holds a slightly different share of a unit at each corner. The 2.195 µm cell of ``lpf5_caps5`` is 0.1493 of a unit at typical, 0.1497 at bcs and 0.1491 at wcs, and the ratios of the five arrays move by up to 2.1·10⁻⁴ of their value from typical to bcs or wcs. That is more than the rounding of a cell's length to the 5 nm grid, so the ratios of the provisional description meet the record within that rounding at typical, but some do not at bcs or wcs. ``tests/test_layout_integrator_array.py::test_provisional_ratio_holds_the_record`` keeps those cases as strict expected failures.

Routing
-------

Top plates are wired on TopMetal1 in the column channels and bottom plates on Metal5 in the row channels, as in the demonstrator array. Each unit sends a 2 µm lead from its top plate sideways to a track in a channel beside it and a 2 µm lead from its bottom plate to a track in the row channel above or below it. A column of units holds at most two top-plate nets (vg and sh) and a row at most two bottom-plate nets, so each line sends one net to each side and no lead crosses a track of another net. The generator chooses the sides so that the widest channel holds as few tracks as it can. A TopMetal1 track keeps 1.44 µm from the MIMs beside it, and a Metal5 track keeps 0.6 µm (Mn.f) from the bottom plates. Channels with one track give a pitch of 19.89 µm across and 19.41 µm up, and a row channel with two tracks, which ``lpf5_caps1`` and ``lpf5_caps5`` need, makes the pitch up 22.01 µm.

Every track runs only from its farthest lead to its trunk. TopMetal1 tracks of vg run up to a trunk above the array and those of sh down to a trunk below it, so the two nets of the centre-line column can share one track, vg above and sh below. Metal5 tracks of the positive half leave the array on the left and those of the negative half on the right, cross the dummy ring and the Metal4 ring, and drop through a Via4 array onto a Metal4 trunk of their net. Each bottom-plate net has its own Metal4 trunk beside the ring, so Metal5 tracks pass over the trunks of other nets without touching them.

Ring dummies tie their top plate to their bottom plate and to the 2.4 µm Metal4 ring through an outward tab, as in the demonstrator. Dummies of the centre-line column tie to their mirror partner across the centre channel, on Metal5 and on TopMetal1 with one TopVia1 between them, and a Metal5 strip along the centre channel joins them to the ring dummies at both ends. No PWell block is drawn. Neither is a substrate tie, so the extracted netlist puts the substrate on a node of its own that sign-off ties to ground.

After drawing, the generator traces every MIM through the drawn Metal4, Via4, Metal5, TopVia1 and TopMetal1 to the port labels and stops unless the MIMs on each pair of nets are exactly the netlist's devices of that pair (the dummies being those on vss), every unit of the positive half has its partner of the negative half at the mirrored place, every capacitor of two or more units has its centroid within 5 nm of its half's centre in x and in y, and every fractional cell sits in a centre-line column. It also refuses, with one line that names the netlist line and device, a garbled line, a model other than the kit's cap_cmim, an ``m`` above 1, units of unequal size, a fractional cell longer than the unit or shorter than 2.04 µm, a second fractional cell of one capacitor, halves that differ, and a dummy count that the placement does not hold.

Sign-off
--------

``signoff run signoff/lpf5.toml --only drc,lvs,pex,rebuilt -v`` on the sources of commit f7190c1, after ``make``, gives these results for the arrays. The demonstrator ``cap_array`` has left sign-off, and its generator and tests stay.

.. list-table::
   :header-rows: 1

   * - cell
     - drc
     - lvs
     - pex (wiring capacitance)
     - rebuilt
   * - lpf5_caps1
     - pass, no violation
     - pass, 90 devices and 15 ports match
     - pass, 862.9 fF
     - pass, .sch and .sym
   * - lpf5_caps2
     - pass, no violation
     - pass, 126 devices and 11 ports match
     - pass, 941.8 fF
     - pass, .sch and .sym
   * - lpf5_caps3
     - pass, no violation
     - pass, 140 devices and 11 ports match
     - pass, 1028 fF
     - pass, .sch and .sym
   * - lpf5_caps4
     - pass, no violation
     - pass, 110 devices and 11 ports match
     - pass, 822.8 fF
     - pass, .sch and .sym
   * - lpf5_caps5
     - pass, no violation
     - pass, 90 devices and 13 ports match
     - pass, 870.7 fF
     - pass, .sch and .sym

Density and antenna rules are not run on these cells. Magic extracts every fractional cell with w of 15 µm and its drawn l.

Drawn ratios
------------

``make extracted-test`` runs ``signoff extract signoff/lpf5.toml lpf5_caps1 ... lpf5_caps5`` and then the tests marked ``extracted``. They read ``build/extracted/lpf5_caps<k>.spice``, convert each cap_cmim to its value with the kit's model at typical, bcs and wcs, and hold every drawn ratio of a branch to its integrating capacitor to the description named in the committed schematic's first line, within the change that half a 5 nm grid step of each fractional cell's length makes. A missing extracted netlist fails the test with the command to run. At commit f7190c1 all 15 cases pass. A test that runs without sign-off takes one unit of the integrating capacitor or of a branch out of a stand-in for the extracted netlist of ``lpf5_caps3``, and the comparison finds the miss at every corner.

Parasitic coupling
------------------

Whether a capacitance between two nets of an array matters depends on what the nets do during a charge transfer. vg is a virtual ground, and sh is on vg in the transfer phase and on vcm in the other, so both stay at the common mode. vss and the substrate are fixed. out and every a<m> are driven, by the OTA and by the switches to a source or to vcm. A capacitance between two nets that stay at fixed voltages, between two driven nets, or from a driven net to ground, carries no signal charge and only loads a driver. A capacitance between a driven net and vg or sh enters a signal path, in one of four ways.

- Between out and vg it adds to the integrating capacitor.
- Between a<m> and sh it adds to branch m.
- Between a<m> and vg it is an unswitched path from the input plate into the virtual ground. It passes the change of a<m> at every switching edge straight to the output, with no integration.
- Between out and sh it is charged from the output in one phase and dumped into vg in the other, like a small damping branch.

The table lists every coupling of the positive half that enters a signal path, from ``python -m goplas.layout.array_report coupling build/extracted/lpf5_caps<k>.spice`` on the extraction of commit f7190c1. The negative half has the same values. The share is of the capacitor that the coupling adds to, and for the unswitched path of the branch whose plate drives it.

.. list-table::
   :header-rows: 1

   * - cell
     - out–vg
     - out–sh
     - a<m>–sh
     - a<m>–vg
   * - lpf5_caps1
     - 32.82 fF, 0.491% of Cint
     - 6.56 fF, 0.098% of Cint
     - a1 1.19 fF (0.349%), a2 2.31 fF (0.680%), a3 2.45 fF (0.721%), a4 3.53 fF (0.612%)
     - a1 1.19 fF (0.351%), a2 1.59 fF (0.467%), a3 1.58 fF (0.466%), a4 1.90 fF (0.330%)
   * - lpf5_caps2
     - 58.32 fF, 0.520% of Cint
     - 6.66 fF, 0.059% of Cint
     - a1 3.39 fF (0.659%), a2 1.22 fF (0.358%)
     - a1 3.57 fF (0.695%), a2 1.76 fF (0.517%)
   * - lpf5_caps3
     - 68.67 fF, 0.532% of Cint
     - 6.62 fF, 0.051% of Cint
     - a1 3.37 fF (0.647%), a2 1.23 fF (0.363%)
     - a1 3.55 fF (0.683%), a2 1.74 fF (0.512%)
   * - lpf5_caps4
     - 51.52 fF, 0.547% of Cint
     - 1.91 fF, 0.020% of Cint
     - a1 2.84 fF (0.652%), a2 1.96 fF (0.576%)
     - a1 2.08 fF (0.476%), a2 2.07 fF (0.610%)
   * - lpf5_caps5
     - 32.82 fF, 0.491% of Cint
     - 6.57 fF, 0.098% of Cint
     - a1 4.70 fF (0.644%), a2 2.32 fF (0.682%), a3 2.44 fF (0.718%)
     - a1 3.09 fF (0.423%), a2 1.59 fF (0.467%), a3 1.58 fF (0.466%)

Couplings across the halves are at most 0.02 fF in every array, which is below 0.001% of an integrating capacitor. The largest of the harmless ones are those to the substrate and to vss (110 fF from outp to the substrate in ``lpf5_caps3``, and 40 fF from vgp), the couplings between out and the input plates (15.25 fF from a1p to outp in ``lpf5_caps3``), and the 13.5 fF between vg and sh of one half.

Most of the coupling across one capacitor is TopMetal1 at the rim of each top plate and on its leads, which Magic books as wiring over the Metal5 bottom plate, as in the demonstrator. Because it adds about 0.5% to the integrating capacitor and 0.35 to 0.72% to each branch, it moves the drawn ratios by −0.17% to +0.23%. The unswitched paths are 0.33 to 0.70% of their branch. The z-domain analysis of the extracted arrays takes all of these into its network and gives their effect on the edge.

Tests
-----

``tests/test_layout_integrator_array.py`` draws the five arrays of the provisional description from stand-in netlists of the form that xschem writes, with no call to sign-off, and checks the centroids against each half's centre, the mirrored halves, the fractional cells beside the centre line, a traced net for every MIM and a label for every port. Each own check is given a case just past its limit: a centroid 6 nm off, a unit moved by one grid step in either half, a fractional cell one column out, and a MIM on the wrong net, untraced or missing. A layout whose Metal4 trunks lose their Via4 fails its trace. The refusals above each have a case. The kit's model is read from its files and compared with an ngspice AC run of a unit and a 2.195 µm cell at each corner, and garbled or missing model files fail. Further tests hold the committed provisional description and schematics equal to what their scripts write now, and hold each coupling's effect the same in either order of its nets.
