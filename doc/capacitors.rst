Capacitors
==========

Integrator arrays
-----------------

Every integrator of lpf5 keeps all of its capacitors in one array cell, ``lpf5_caps1`` to ``lpf5_caps5``. A cell holds both halves of the differential integrator, each with its integrating capacitor and its branch capacitors, and a ring of dummy units around both. The capacitors are whole cap_cmim units of 23 µm by 23 µm plus at most one fractional cell each, which has the unit's width and a shorter length.

The arrays are generated from the design record. The sizing stage of ``goplas design`` chooses the unit and splits every capacitor into whole units and a fractional cell, and it writes one description for each integrator into the record as ``sizing.arrays``. The description of integrator 3 in ``build/lpf5/design.json`` reads::

    {"integrator": 3, "cell": "lpf5_caps3",
     "unit": {"w_nm": 23000, "l_nm": 23000},
     "capacitors": [
       {"name": "ci", "role": "integrating", "top": "vg", "bottom": "out", "units": 41, "fraction_l_nm": 10780},
       {"name": "c1", "role": "branch", "source": "int2", "top": "sh", "bottom": "a1", "units": 1, "fraction_l_nm": 15365},
       {"name": "c2", "role": "branch", "source": "int4", "top": "sh", "bottom": "a2", "units": 1, "fraction_l_nm": 2040}]}

It describes one half, and the other half is its mirror image. The Makefile names the record in ``ARRAY_DESCRIPTION``, and ``make`` goes from it to the layouts in three steps::

    python cells/write_arrays.py build/lpf5/design.json build/arrays
    make build/spice/lpf5_caps3.spice
    python -m goplas.layout.integrator_array build/spice/lpf5_caps3.spice build/gds/lpf5_caps3.gds

The first step types out one xschem schematic and symbol for each array. The committed ``cells/lpf5_caps<k>.sch`` and ``.sym`` were written by the same command with ``cells`` as the folder, and their first text line says so. Every unit is its own instance of the kit's ``sg13g2_pr/cap_cmim.sym``, as a vector instance such as ``CIP[1:41]``, the fractional cell is an instance of its own with its ``l`` (``CIPF``, ``C1PF``), and no instance has an ``m`` above 1. The ``[[rebuilt]]`` entries of ``signoff/lpf5.toml`` hold the committed files equal to the ones that ``make`` writes into ``build/arrays``. The layout generator reads only the netlist that xschem writes, so it draws whatever unit size and counts the schematic holds.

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

A core with an odd capacitor needs odd sides, so its site count is odd, and the units must fill a rectangle of at most 4:1. The 41 units of integrator 3 and its two single units make 41 or 43 sites, both prime. Where no core of the units alone fits, the generator leaves the farthest point-symmetric pairs of core sites to dummies, as few as it can (at most three pairs). ``lpf5_caps3`` gets a 5 by 9 core with one such pair at two opposite corners, and it is the only array that needs one.

The generator tries every core shape and every choice of the single units that the core takes, and keeps the one of least area, where a side longer than twice the other counts as that much more area. Two rules limit the choice. A row of a half may hold the bottom plates of at most two nets, because a row's units reach the Metal5 channels above and below it without crossing. The integrating capacitor's own net always counts as one of the two, so the units and fractional cells of different branches sit in different rows. Within the centre-line column the fractional cell of the integrating capacitor lies above those of the branches, so that their TopMetal1 lanes can share one track that splits between the trunks above and below.

The tables list the sites with the rows from the top. ``out`` marks a unit of the integrating capacitor (its bottom plate is on out), ``a1`` a unit of branch 1, a trailing ``f`` the fractional cell and ``D`` a dummy. The positive half lies on the left. Each table is the output of ``python -m goplas.layout.array_report placement build/spice/lpf5_caps<k>.spice`` at commit 0e25f5c.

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

===  =  ===  ===  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ===  ===  ==
row  0  1    2    3    4    5    6    7     8     9    10   11   12   13   14   15
===  =  ===  ===  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ===  ===  ==
7    D  D    D    D    D    D    D    D     D     D    D    D    D    D    D    D
6    D  out  out  out  out  out  out  D     D     out  out  out  out  out  out  D
5    D  out  out  out  out  out  out  outf  outf  out  out  out  out  out  out  D
4    D  out  out  out  out  out  out  a1f   a1f   out  out  out  out  out  out  D
3    D  out  out  out  out  out  out  a2f   a2f   out  out  out  out  out  out  D
2    D  out  out  out  out  out  out  a2    a2    out  out  out  out  out  out  D
1    D  out  out  out  out  out  out  a1    a1    out  out  out  out  out  out  D
0    D  D    D    D    D    D    D    D     D     D    D    D    D    D    D    D
===  =  ===  ===  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ===  ===  ==

``lpf5_caps3``

===  =  ===  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ===  ==
row  0  1    2    3    4    5    6     7     8    9    10   11   12   13
===  =  ===  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ===  ==
10   D  D    D    D    D    D    D     D     D    D    D    D    D    D
9    D  D    out  out  out  out  D     D     out  out  out  out  D    D
8    D  out  out  out  out  out  D     D     out  out  out  out  out  D
7    D  out  out  out  out  out  D     D     out  out  out  out  out  D
6    D  out  out  a2   out  out  outf  outf  out  out  a2   out  out  D
5    D  out  out  out  out  out  a2f   a2f   out  out  out  out  out  D
4    D  out  out  a1   out  out  a1f   a1f   out  out  a1   out  out  D
3    D  out  out  out  out  out  D     D     out  out  out  out  out  D
2    D  out  out  out  out  out  D     D     out  out  out  out  out  D
1    D  out  out  out  out  D    D     D     D    out  out  out  out  D
0    D  D    D    D    D    D    D     D     D    D    D    D    D    D
===  =  ===  ===  ===  ===  ===  ====  ====  ===  ===  ===  ===  ===  ==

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

The counts are those of one half for the active units and of the whole cell for the dummies. The size is the bounding box that KLayout reads from ``build/gds/lpf5_caps<k>.gds`` at commit 0e25f5c and equals sign-off's ``area_um2`` figure of the run below.

.. list-table::
   :header-rows: 1

   * - cell
     - integrating capacitor (units, fractional l)
     - branches (units, fractional l)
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
     - 36, 2.04 µm
     - 1, 14.985 µm; 1, 2.09 µm
     - 44, 2, 0
     - 128
     - 476.95 x 235.87
     - 112 498
   * - lpf5_caps3
     - 41, 10.78 µm
     - 1, 15.365 µm; 1, 2.04 µm
     - 46, 12, 4
     - 154
     - 421.17 x 318.10
     - 133 974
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

Together the five arrays take 533 138 µm², which is 107% of the 500 000 µm² of the area stretch row before any OTA, switch, trim bank, clock or bias circuit is placed. They hold 580 sites, 316 active units, 30 fractional cells and 234 dummies, against the budget of 600 units for the whole filter. The sizing stage estimated 566 of them (220 dummies), because its estimate packs each array's units and fractional cells into one near-square core, while the generator gives the fractional cells a column of their own and needs a core that the units fill exactly.

The arrays hold 296 737 µm² of MIM, and with the OTA's 1 296 µm² that is 298 033 µm², 170% of the 174 800 µm² that MIM.gR recommends for a whole chip. The active units and fractional cells alone take 172 951 µm² (99%), and the dummies 123 786 µm². The 23 µm unit comes from the kT/C bound, so no placement of these arrays meets MIM.gR, and sign-off's DRC reports it (see Sign-off).

Fractional cells
----------------

The shortest cell that the unit primitive can draw is 2.04 µm long. It holds one row of Vmim cuts under a top plate widened to the TopMetal1 minimum width (TM1.a, 1.64 µm), which still stays 0.2 µm inside the MIM. The sizing stage chooses each integrator's unit count so that every fraction is either absent or at least 2.04 µm long, which is why four cells of a half sit exactly at 2.04 µm. The generator refuses a shorter one.

A fractional cell shorter than 3.2 µm leads its top plate out through its long side, away from its bottom-plate lead, and then across to its TopMetal1 lane inside its own site. A straight lead would pass closer than MIM.e (0.6 µm) to the MIM's corners. The 2.04, 2.09 and 2.83 µm cells are drawn this way.

The kit's model gives a cap_cmim of sides w and l (in µm) the value cap_carea·w·l + 2·CJSW·(w + l). cornerCAP sets cap_carea to 1.5 fF/µm² at typical, 0.9 times that at bcs and 1.1 times at wcs, while CJSW stays 0.04 fF/µm (written as 40e-18 in ``capacitors_mod.lib``) at every corner. A fractional cell therefore holds a slightly different share of a unit at each corner. The 2.04 µm cell is 0.09080 of a 23 µm unit at typical, 0.09103 at bcs and 0.09061 at wcs, and the drawn ratios move by up to 2.1·10⁻⁴ of their value from typical to bcs or wcs (branch 2 of ``lpf5_caps3`` at bcs). In six cases that takes a ratio more than one 5 nm step of its cell away from the record, and Drawn ratios lists them.

The sizing stage, the z-domain analysis of the extracted arrays and the array report take this model from one place, ``goplas/cmim_model.py``. The layout and extraction tools read cap_carea, CJSW and the temperature coefficients from the kit's ``cornerCAP.lib`` and ``capacitors_mod.lib``, while ``goplas design`` uses the same figures written into that module, so that it runs without the kit. A test holds the two equal at every corner, and another compares the model with an ngspice AC run of the kit's cap_cmim.

Routing
-------

Top plates are wired on TopMetal1 in the column channels and bottom plates on Metal5 in the row channels, as in the demonstrator array. Each unit sends a 2 µm lead from its top plate sideways to a track in a channel beside it and a 2 µm lead from its bottom plate to a track in the row channel above or below it. A column of units holds at most two top-plate nets (vg and sh) and a row at most two bottom-plate nets, so each line sends one net to each side and no lead crosses a track of another net. The generator chooses the sides so that the widest channel holds as few tracks as it can. A TopMetal1 track keeps 1.44 µm from the MIMs beside it, and a Metal5 track keeps 0.6 µm (Mn.f) from the bottom plates. Channels with one track give a pitch of 27.89 µm across and 27.41 µm up, and a row channel with two tracks, which ``lpf5_caps1`` and ``lpf5_caps5`` need, makes the pitch up 30.01 µm.

Every track runs only from its farthest lead to its trunk. TopMetal1 tracks of vg run up to a trunk above the array and those of sh down to a trunk below it, so the two nets of the centre-line column can share one track, vg above and sh below. Metal5 tracks of the positive half leave the array on the left and those of the negative half on the right, cross the dummy ring and the Metal4 ring, and drop through a Via4 array onto a Metal4 trunk of their net. Each bottom-plate net has its own Metal4 trunk beside the ring, so Metal5 tracks pass over the trunks of other nets without touching them.

Ring dummies tie their top plate to their bottom plate and to the 2.4 µm Metal4 ring through an outward tab, as in the demonstrator. Dummies of the centre-line column tie to their mirror partner across the centre channel, on Metal5 and on TopMetal1 with one TopVia1 between them, and a Metal5 strip along the centre channel joins them to the ring dummies at both ends. A core dummy is routed like a capacitor whose bottom-plate net is vss, so vss counts as one of the two nets of its row. Its Metal5 lead and a TopMetal1 lead from its top plate both run to a vss track in the row channel, with one TopVia1 on the track, and the track ends on the Metal4 ring through a Via4 array instead of on a trunk. No PWell block is drawn. Neither is a substrate tie, so the extracted netlist puts the substrate on a node of its own that sign-off ties to ground.

After drawing, the generator traces every MIM through the drawn Metal4, Via4, Metal5, TopVia1 and TopMetal1 to the port labels and stops unless the MIMs on each pair of nets are exactly the netlist's devices of that pair (the dummies being those on vss), every unit of the positive half has its partner of the negative half at the mirrored place, every capacitor of two or more units has its centroid within 5 nm of its half's centre in x and in y, and every fractional cell sits in a centre-line column. It also refuses, with one line that names the netlist file, line and device, a garbled line, a model other than the kit's cap_cmim, an ``m`` above 1, units of unequal size, a fractional cell longer than the unit or shorter than 2.04 µm, a second fractional cell of one capacitor, halves that differ, and a dummy count that the placement does not hold.

Sign-off
--------

``signoff run signoff/lpf5.toml --only drc,lvs,pex,rebuilt -v`` on the sources of commit 0e25f5c, after ``make``, gives these results for the arrays. The demonstrator ``cap_array`` has left sign-off, and its generator and tests stay.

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
     - pass, 128 devices and 11 ports match
     - pass, 1587 fF
     - pass, .sch and .sym
   * - lpf5_caps3
     - fail, MIM.gR only
     - pass, 154 devices and 11 ports match
     - pass, 1866 fF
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

Sign-off runs the kit's DRC deck on all cells of the library together, and MIM.gR compares the total MIM area with its recommended limit for a whole chip, 174 800 µm². The arrays and the OTA hold 298 033 µm², so the deck marks every MIM of every cell, the OTA's four included. No other rule is broken. Density and antenna rules are not run on these cells. Magic extracts every fractional cell with w of 23 µm and its drawn l.

Drawn ratios
------------

``make extracted``, a stage of ``make test`` between the build and the record check, runs ``signoff extract signoff/lpf5.toml lpf5_caps1 ... lpf5_caps5`` and then the tests marked ``extracted``. They read ``build/extracted/lpf5_caps<k>.spice`` and convert each cap_cmim to its value with the kit's model at typical, bcs and wcs. A missing extracted netlist fails them with the command to run.

Two comparisons are made. The first holds every drawn ratio of a branch to its integrating capacitor to the description, both read at the same corner, within the change that half a 5 nm grid step of each fractional cell's length makes. The drawn units are the description's exactly, so all of its cases pass. The second holds every drawn ratio to the record's ``ratio_corrected`` within one 5 nm step of the branch's fractional cell over the integrating capacitor, the bound of the sizing stage's own test. Of its 39 cases 33 pass at commit 0e25f5c. The six below miss because CJSW does not scale with the corner, and they stay in as strict expected failures.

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
     - lpf5_caps3 c2 (from int4)
     - 2.04 µm
     - 1.05
   * - bcs
     - lpf5_caps5 c1 (from int4)
     - 3.39 µm
     - 1.20
   * - wcs
     - lpf5_caps2 c2 (from int3)
     - 2.09 µm
     - 1.28

At typical the largest error is 0.46 of a step. A test that runs without sign-off takes one unit of the integrating capacitor or of a branch out of a stand-in for the extracted netlist of ``lpf5_caps3``, and the comparison finds the miss at every corner.

Parasitic coupling
------------------

Whether a capacitance between two nets of an array matters depends on what the nets do during a charge transfer. vg is a virtual ground, and sh is on vg in the transfer phase and on vcm in the other, so both stay at the common mode. vss and the substrate are fixed. out and every a<m> are driven, by the OTA and by the switches to a source or to vcm. A capacitance between two nets that stay at fixed voltages, between two driven nets, or from a driven net to ground, carries no signal charge and only loads a driver. A capacitance between a driven net and vg or sh enters a signal path, in one of four ways.

- Between out and vg it adds to the integrating capacitor.
- Between a<m> and sh it adds to branch m.
- Between a<m> and vg it is an unswitched path from the input plate into the virtual ground. It passes the change of a<m> at every switching edge straight to the output, with no integration.
- Between out and sh it is charged from the output in one phase and dumped into vg in the other, like a small damping branch.

The table lists every coupling of the positive half that enters a signal path, from ``python -m goplas.layout.array_report coupling build/extracted/lpf5_caps<k>.spice`` on the extraction of commit 0e25f5c. The negative half has the same values. The share is of the capacitor that the coupling adds to, and for the unswitched path of the branch whose plate drives it.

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
     - 78.05 fF, 0.271% of Cint
     - 2.18 fF, 0.008% of Cint
     - a1 3.74 fF (0.284%), a2 3.82 fF (0.438%)
     - a1 5.60 fF (0.425%), a2 4.27 fF (0.490%)
   * - lpf5_caps3
     - 96.98 fF, 0.293% of Cint
     - 10.06 fF, 0.030% of Cint
     - a1 4.46 fF (0.335%), a2 3.51 fF (0.403%)
     - a1 4.27 fF (0.321%), a2 4.29 fF (0.494%)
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

Couplings across the halves are at most 0.03 fF in every array, which is below 0.001% of an integrating capacitor. The largest of the harmless ones are those to the substrate and to vss (233 fF from outp to the substrate in ``lpf5_caps3``, and 70 fF from vgp), the couplings between out and the input plates (42.6 fF from a1p to outp in ``lpf5_caps2``), and up to 22.6 fF between vg and sh of one half.

Most of the coupling across one capacitor is TopMetal1 at the rim of each top plate and on its leads, which Magic books as wiring over the Metal5 bottom plate, as in the demonstrator. Because it adds 0.27 to 0.30% to the integrating capacitor and 0.28 to 0.50% to each branch, it moves the drawn ratios by −0.002% to +0.22%. The unswitched paths are 0.09 to 0.49% of their branch.

Extracted response
------------------

``python -m goplas.extracted_network designs/lpf5.toml --netlists build/extracted`` reads the five extracted arrays, with their 278 wiring capacitors, into the record's switched-capacitor network with ideal switches and amplifiers. At commit 0e25f5c it gives these figures, cap_cmim at typical unless stated.

.. list-table::
   :header-rows: 1

   * - figure
     - extracted arrays
     - record (quantised capacitors)
   * - untrimmed edge
     - 1000.489 Hz (+0.049%)
     - 999.971 Hz
   * - edge at bcs, wcs
     - 1000.689 Hz, 1000.325 Hz
     - 1000.115 Hz, 999.853 Hz
   * - loss at 2 kHz
     - 30.066 dB
     - 30.080 dB
   * - DC gain
     - −6.023 dB, sign +1
     - −6.019 dB, sign +1

The wiring capacitance raises the untrimmed edge by 0.052%, far inside the ±2% window. Against the ideal Butterworth magnitude (order 5, −3 dB at 1 kHz) the largest difference up to 2 kHz is −0.041 dB at 2 kHz. Of that, −0.021 dB is the edge offset (the network's own −3 dB point lies at 1000.489 Hz) and −0.020 dB is the shape of the sampled-data ladder. An ngspice run of the same extracted network with ideal switches and VCVS amplifiers agrees with the z-domain at 500 Hz, 1 kHz and 2 kHz within 0.0001 dB and 0.004°, against a tolerance of 0.05 dB and 0.5°. Taking one whole unit (X84) out of the positive half of integrator 3's branch from int2 moves the untrimmed edge to 910.135 Hz (−9.03%), outside 980 to 1020 Hz, so a dropped unit can't pass unnoticed (design review R4).

Tests
-----

``tests/test_layout_integrator_array.py`` draws the five arrays of the record's ``sizing.arrays``, from a record that ``goplas design`` writes for the test session, through stand-in netlists of the form that xschem writes, with no call to sign-off. It checks the centroids against each half's centre, the mirrored halves, the fractional cells beside the centre line, a traced net for every MIM and a label for every port. Each own check is given a case just past its limit: a centroid 6 nm off, a unit moved by one grid step in either half, a fractional cell one column out, and a MIM on the wrong net, untraced or missing. A layout whose Metal4 trunks lose their Via4, or whose core dummy loses its TopVia1, fails its trace. Core dummies are drawn only where the units fill no core, and a unit count that needs four pairs of them fails until the limit is raised. The refusals above each have a case. Further tests hold the committed schematics equal to what the script writes from the record now, and hold each coupling's effect the same in either order of its nets.

``tests/test_cmim_model.py`` holds the model figures of ``goplas design`` equal to the kit's files at every corner, compares the model with an ngspice AC run of the kit's cap_cmim (23 µm units, 2.04 µm cells and others, also at 125 °C), and gives a changed or missing kit file a case that must fail.
