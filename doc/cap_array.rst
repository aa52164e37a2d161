Capacitor array
===============

``cap_array`` is the 4:32 demonstrator, the first proof of the array generator. It left sign-off when the five integrator arrays described in Capacitors took its place, and its generator and tests stay. Its unit and ratio come from the plan's first estimates and not from the design record (design review R14), and its sign-off figures on this page are from commit 7a5329a.

The cell holds the two capacitors of integrator 3 as one common-centroid array of cap_cmim units. Capacitor A is the branch capacitor of 4 units and capacitor B the integrating capacitor of 32 units. The 36 units form a 6 x 6 core with A's four units in its centre, and a ring of 28 dummy units surrounds the core with both plates on vss. Each capacitor has its own top-plate and bottom-plate port.

The schematic ``cells/cap_array.sch`` uses the kit's ``sg13g2_pr/cap_cmim.sym`` as three vector instances, ``CA[1:4]``, ``CB[1:32]`` and ``CD[1:28]``, so every unit is its own instance and no ``m`` is used. Under ``lvs_netlist`` xschem names the first unit of each vector instance ``CCA[1]`` and the others ``CA[2]`` and so on. All of them are capacitor lines with the cap_cmim model, which is what LVS compares, and the simulation netlist names them ``XCA[1]`` to ``XCA[4]``. The layout is drawn from the netlist that xschem writes::

    make build/spice/cap_array.spice
    python -m goplas.layout.cap_array build/spice/cap_array.spice build/gds/cap_array.gds

The generator reads the unit's ``w`` and ``l``, the unit count of each capacitor and the dummy count from the ``cap_array`` subcircuit, so a new unit or a new ratio needs no edit of the code. It refuses a netlist whose units differ in size, whose dummies do not fill the ring, or whose smaller capacitor cannot be placed point-symmetrically. After drawing, it traces each top-plate port through TopMetal1 to its MIMs and stops unless both centroids agree within 5 nm and the untraced MIMs are exactly the dummies.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - connects
     - layer
     - where
   * - ca_top
     - top plate of A, cap_cmim's first terminal
     - TopMetal1
     - trunk above the array
   * - ca_bot
     - bottom plate of A
     - Metal5
     - trunk left of the array
   * - cb_top
     - top plate of B
     - TopMetal1
     - trunk below the array
   * - cb_bot
     - bottom plate of B
     - Metal5
     - trunk right of the array
   * - vss
     - both plates of every dummy
     - Metal4
     - ring around the array, pin at its lower left corner

Each port is a pin shape on the metal's pin datatype with its name as text, in the top cell.

Unit capacitor
--------------

The unit is the larger of the kT/C bound, about 0.34 pF, and the matching bound, about 0.1 pF, so kT/C sets it. We draw it as a 15 µm square MIM, the smallest whole-micrometre square that reaches that value. A square has the least perimeter for its area, which keeps the perimeter term and the edge variation of the unit small, and Magic then extracts equal ``w`` and ``l`` whichever way it measures them. The hand calculation from the kit's typical model (``cap_carea`` of 1.5 fF/µm² and a perimeter term of 0.04 fF/µm) is

.. math::

   C_u = 1.5\,\mathrm{fF/\mu m^2} \cdot 225\,\mathrm{\mu m^2} + 0.04\,\mathrm{fF/\mu m} \cdot 60\,\mathrm{\mu m} = 337.5 + 2.4 = 339.9\ \mathrm{fF}.

An ngspice AC run of one cap_cmim with ``w=15u l=15u`` at 1 MHz gives the same 339.9 fF, and ``tests/test_layout_cap_array.py`` repeats that comparison with a 1% bound.

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - value at typical
   * - A
     - 4
     - 1.360 pF
   * - B
     - 32
     - 10.877 pF
   * - dummies
     - 28
     - shorted, dropped by LVS

``goplas/layout/mim.py`` draws one unit with ``draw_cmim(cell, w, l, x=0, y=0)``, lengths in nanometres with the MIM's lower left corner at ``(x, y)``. The Metal5 bottom plate encloses the MIM by 0.6 µm (MIM.c). Vmim cuts of 0.42 µm sit at a 1.26 µm pitch at least 0.62 µm inside the MIM, which is more than MIM.d asks. We keep the 0.84 µm gap between cuts because Magic's IHP reading grows each cut by 0.42 µm and merges cuts closer than that into one contact. The TopMetal1 top plate encloses the cut array by 0.42 µm (TV1.d) and so stays inside the MIM, and only its lead crosses the MIM edge. The function returns the top plate (TopMetal1) and the bottom plate (Metal5) of the unit. No PWell block is drawn anywhere in the cell, since Magic would read a MIM over it as cap_rfcmim. The 64 MIMs take 14 400 µm² of the 174 800 µm² that MIM.gR recommends for a whole chip.

Placement
---------

Rows are listed from the top and the header gives the column. D is a dummy.

.. list-table::
   :header-rows: 1

   * - row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - 7
     - D
     - D
     - D
     - D
     - D
     - D
     - D
     - D
   * - 6
     - D
     - B
     - B
     - B
     - B
     - B
     - B
     - D
   * - 5
     - D
     - B
     - B
     - B
     - B
     - B
     - B
     - D
   * - 4
     - D
     - B
     - B
     - A
     - A
     - B
     - B
     - D
   * - 3
     - D
     - B
     - B
     - A
     - A
     - B
     - B
     - D
   * - 2
     - D
     - B
     - B
     - B
     - B
     - B
     - B
     - D
   * - 1
     - D
     - B
     - B
     - B
     - B
     - B
     - B
     - D
   * - 0
     - D
     - D
     - D
     - D
     - D
     - D
     - D
     - D

Both A and B are symmetric about the centre point, so their centroids coincide with the array's centre and a linear gradient in any direction moves them alike. Every active unit has units on all four sides. The unit pitch is 19.88 µm across and 19.40 µm up, and the cell is 175.2 µm x 171.8 µm (30 092 µm²).

Routing
-------

Top plates are wired on TopMetal1 in the column channels and bottom plates on Metal5 in the row channels. Each unit sends a 2 µm lead sideways from its top plate to a track in the channel on one side, and a 2 µm lead up or down from its bottom plate to a track in the row channel on one side. The generator picks the side for each column and each row so that channels carry as few tracks as possible, the channels next to the ring stay empty where they can, and the pattern is mirrored about the centre. Here every channel carries at most one track. In the drawn array the five inner column channels carry B, A, B, A and B from left to right, and the five inner row channels B, A, B, A and B from bottom to top. A's units in the centre block connect outward, and B's units in the same columns and rows connect inward.

A TopMetal1 track keeps 1.44 µm from the MIMs on both sides, which is enough for TM1.b (1.64 µm) to a top plate 0.2 µm inside its MIM, the least inset that ``draw_cmim`` draws. A Metal5 track keeps 0.6 µm (Mn.f) from the bottom plates. The tracks run through the ring to trunks outside it. A's top plate goes up, B's top plate down, A's bottom plate left and B's bottom plate right, so no two tracks of different nets cross on the same layer.

Each dummy ties its top plate to its bottom plate through a TopMetal1 lead and one TopVia1 on an outward Metal5 tab. A Via4 array on the same tab drops to a 2.4 µm Metal4 ring, which is the vss port. The cell has no substrate tie. The extracted netlist puts the substrate on a node of its own that signoff ties to ground through 1 mΩ, and in the filter the top level's ties hold the substrate at vss.

Sign-off
--------

``signoff run signoff/lpf5.toml --only drc,lvs,pex -v`` on the cap_array sources of commit 7a5329a gives these results for the cell.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - pass, no violation in the kit's main and maximal decks (density and antenna rules are not run on this cell)
   * - lvs
     - pass, 64 devices and 5 ports match
   * - pex
     - pass, 510.3 fF of wiring capacitance

Parasitics
----------

``signoff extract signoff/lpf5.toml cap_array`` on the same sources writes ``build/extracted/cap_array.spice`` with the 64 units and the wiring capacitance below, in fF. The substrate column is the node that signoff ties to ground.

.. list-table::
   :header-rows: 1

   * - net
     - substrate
     - vss
     - own other plate
     - other top plate
     - other bottom plate
     - total
   * - ca_top
     - 14.1
     - 7.6
     - 8.1
     - 24.5
     - 12.2
     - 66.5
   * - ca_bot
     - 19.0
     - 8.6
     - 8.1
     - 8.3
     - 34.2
     - 78.3
   * - cb_top
     - 34.4
     - 21.1
     - 52.9
     - 24.5
     - 8.3
     - 141.1
   * - cb_bot
     - 88.7
     - 19.7
     - 52.9
     - 12.2
     - 34.2
     - 207.8

The capacitance to ground (substrate and vss) is 1.6% of A on its top plate and 2.0% on its bottom plate, and 0.5% and 1.0% of B. Most of the coupling between the two plates of one capacitor is TopMetal1 at the rim of each top plate and on its lead, which Magic books as wiring over the Metal5 plate although the MIM's own top electrode lies between them. It fell from 63.9 fF to 52.9 fF for B when we cut the top plate back to the cut array. It lies across each capacitor, so it adds 0.60% to A and 0.49% to B and lowers the ratio B/A from 8 to 7.991.

We checked the bottom plate of B against a hand calculation. Its Metal5 has 9 530 µm² of area and 3 004 µm of perimeter. Magic's default coefficients for Metal5 to substrate, 7.136 aF/µm² and 27.527 aF/µm, give 68.0 + 82.7 = 150.7 fF. Magic books part of that fringe as coupling to the neighbours, so we compare it with all of cb_bot's wiring capacitance but the coupling to its own top plate, which is 154.9 fF.
