Layout primitives and the OTA
=============================

The OTA is drawn by ``goplas/layout/ota.py`` with our own primitives in klayout.db, and no kit PCell is used. The generator reads the ``ota`` subcircuit that xschem writes and draws every device at the sizes of that netlist, so a new sizing needs no edit of the layout code::

    python -m goplas.layout.ota build/spice/ota.spice build/gds/ota.gds

The Makefile calls it this way for ``build/gds/ota.gds``. All lengths in the code are integer nanometres, which is also the database unit of the GDS, and every coordinate lies on the 5 nm grid.

Primitives
----------

``mos.py`` draws sg13_hv_nmos and sg13_hv_pmos. A device is ``ng`` vertical poly fingers over one Activ strip, with ``w`` the total width as the kit's models take it, so each finger is ``w/ng`` wide. Diffusion strips alternate source and drain from the left and each holds one column of contacts. Sources join in a Metal1 bar below the Activ, drains in a Metal2 bar across it with a Via1 on each drain strip, and gates in a poly bar above the Activ with one contact per finger and a Metal1 bar over them. ThickGateOx covers the Activ with 0.34 µm to spare on every side. A PMOS also gets pSD 0.40 µm and NWell 0.62 µm around its Activ. An NMOS gets no implant layer, because SG13G2 makes nSD wherever pSD is absent and nSD may only be drawn in an rhigh resistor. A finger has to be at least 0.30 µm wide to hold a contact, and the primitive refuses a narrower one.

Every terminal ends in a 0.30 µm wide Metal2 pad that a router continues as a straight strap. The three pads sit in columns that never cross, with the source at the far left, the gate at the left edge of the Activ and the drain over the rightmost drain strip. A source that goes straight to a supply rail can be drawn without its pad.

``taps.py`` draws p+ ties (Activ under pSD, for vss) and n+ ties (Activ inside NWell, for vdd), and rectangular guard rings of either kind with a line of contacts along each side. Ties stay outside ThickGateOx, so the thin-oxide well and implant rules apply to them. ``vias.py`` draws contact rows and columns, single vias, and via stacks from any metal up to Metal5 with square pads that meet the minimum area of each metal.

The strip widths follow from the contact rules. An end strip is 0.07 + 0.16 + 0.11 = 0.34 µm and a strip between two gates is 0.11 + 0.16 + 0.11 = 0.38 µm, which are the z1 and z2 that the kit's hv models assume for their diffusion areas. Magic extracts ``ad`` of the 0.5 µm NMOS switch as 0.17 pm², which is 0.5 µm times 0.34 µm.

Rule values
-----------

These are the values of the kit's layout rules document (SG13G2 Layout Rules) that set the primitives. ``rules.py`` holds them with the GDS layer map, which comes from the kit's KLayout technology.

.. list-table::
   :header-rows: 1

   * - rule
     - value (µm)
     - section
     - used for
   * - Gat.a3, Gat.a4
     - 0.45, 0.40
     - 5.8
     - least L of the 3.3 V NMOS and PMOS
   * - Gat.c
     - 0.18
     - 5.8
     - poly end cap past the Activ
   * - Cnt.a, Cnt.b
     - 0.16, 0.18
     - 5.14
     - contact size and pitch
   * - Cnt.c, Cnt.d
     - 0.07
     - 5.14
     - Activ and poly around a contact
   * - Cnt.e, Cnt.f
     - 0.14, 0.11
     - 5.14
     - gate contact to Activ, diffusion contact to gate
   * - TGO.a, TGO.b, TGO.c
     - 0.27, 0.27, 0.34
     - 5.7
     - ThickGateOx past Activ and gate, and its space to Activ outside
   * - pSD.c1, pSD.i1, pSD.j1
     - 0.03, 0.40, 0.40
     - 5.10
     - pSD around a p+ tie, around a thick-oxide PFET gate, and away from an NFET gate
   * - NW.c1, NW.e
     - 0.62, 0.24
     - 5.1
     - NWell around thick-oxide p+ Activ and around an n+ tie
   * - M1.b, M1.c1
     - 0.18, 0.05
     - 5.16
     - Metal1 space and contact end cap
   * - Mn.a, Mn.b, Mn.e
     - 0.20, 0.21, 0.24
     - 5.17
     - Metal2 to Metal5 width and spacing; straps and tracks keep 0.24
   * - V1.a, V1.c, V1.c1
     - 0.19, 0.01, 0.05
     - 5.19
     - Via1 size and Metal1 enclosure
   * - Vn.c, Vn.c1
     - 0.005, 0.05
     - 5.20
     - metal enclosure of Via2 to Via4
   * - LU.a, LU.b
     - 20
     - 7.2
     - greatest distance from a transistor's Activ to a tie

OTA floorplan
-------------

The OTA has two rows of transistors with one routing channel between them. The NMOS row lies at the bottom inside a p+ guard ring, and its sources on vss run down into the ring's lower side. The PMOS row lies above the channel, mirrored top to bottom, inside an n+ guard ring whose NWell covers the whole row, and its sources on vdd run up into the ring's upper side. Each ring stands 0.3 µm clear of its devices and 0.57 µm clear of the row's ThickGateOx, so no transistor is more than a few micrometres from a tie. vss is the only net that ties the substrate.

Matched devices sit mirror-symmetric in their row. The input pair is split into halves drawn as MP1, MP2, MP2 mirrored and MP1 mirrored, so both transistors share one centroid. The row lists in ``ota.py`` name the devices by their schematic names, and a device that the lists do not name is added at the end of its row.

Each net has one horizontal Metal3 track in the channel. A terminal of the NMOS row goes up on its own Metal2 strap, and one of the PMOS row comes down on its own Metal4 strap, each with a via only at its net's track. Two straps of different nets on the same metal that come within 0.24 µm of each other stop the build with an error, which keeps the two rows from shorting where their straps overlap. Nets reached mostly from the NMOS row take the lower tracks, so phi1 and phi2 run lowest, next to the vss ring.

The four cap_cmim capacitors stand in a row to the right of the PMOS ring, above the far end of the channel, and are drawn with the MIM unit of ``mim.py``. Each top plate leaves its MIM downwards on a TopMetal1 lead to a TopVia1 landing, and each bottom plate takes a Via4 in its lower margin. Both come down to their tracks on Metal4.

Ports
-----

Every port is labelled in the top cell with a pin shape on the pin datatype of its metal and its name on the pin and text datatypes, which Magic reads as a port.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - vdd
     - Metal1 (8/2, 8/25)
     - upper side of the n+ ring
   * - vss
     - Metal1 (8/2, 8/25)
     - lower side of the p+ ring
   * - inp, inn, outp, outn, vcm, ibias, phi1, phi2
     - Metal3 (30/2, 30/25)
     - left end of the net's track

Results
-------

At commit 7478b90, with the OTA schematic of commit 0ad228a, ``signoff run signoff/lpf5.toml --only drc,lvs,pex -v`` gave these results for ota.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - pass, no violation of the kit's main and extra rules
   * - lvs
     - pass, 30 devices and 10 ports match, ports in the configuration's order
   * - pex
     - pass, 310.8 fF of wiring capacitance
   * - ota.area_um2
     - 5956.6

Since then the common-mode loop's switches to the outputs are transmission gates and the OTA is drawn from the schematic that the sizing stage writes (Sizing note), so the cell has 12 ports. The sign-off results of that cell are in the Sizing note. Its only DRC item is MIM.gR, which sign-off reports on every cell because it sums the MIM of all of them (Capacitors, MIM area).

The area figure above equals the bounding box that KLayout reads from ``build/gds/ota.gds``, 143.81 µm by 41.42 µm. As a rough second estimate of the wiring figure we took the area and edge capacitance to substrate of all Metal1 to Metal5 in the cell, with the default values of Magic's extraction rules, and got 196 fF. That sum leaves out the coupling between nets and counts the vss metal, so it only shows that Magic's 310.8 fF is of the right size. Antenna and density rules were not run, since sign-off leaves them out for this cell.

The bias generator
------------------

``goplas/layout/lpf5_bias.py`` draws ``lpf5_bias`` from the netlist that xschem writes for it, in the same way as the OTA::

    python -m goplas.layout.lpf5_bias build/spice/lpf5_bias.spice build/gds/lpf5_bias.gds

The generic rule of the Makefile calls it for ``build/gds/lpf5_bias.gds``. Every transistor and resistor takes its sizes from the netlist, and the row lists at the top of the module only name the devices and their order.

The cell has three groups, each in its own guard ring. The NMOS row lies at the bottom in a p+ ring, the PMOS row above the routing channel in an n+ ring, and the resistor to the right of the PMOS row, above the far end of the channel, in a p+ ring of its own. The channel works as in the OTA, with one Metal3 track a net, Metal2 straps up from the NMOS row and Metal4 straps down from the PMOS row and the resistor. The resistor's ring reaches the vss track on a strap of its own, so it does not rely on the substrate to find vss.

The NMOS mirror pair MNA and MNB shares one centroid in the middle of the NMOS row (halves in the order A B B A), MNO3 is split in halves on either side of them, and the other outputs stand in mirrored pairs further out (MNO2 with MNO4, MNO1 with MNO5). In the PMOS row MPR sits in the middle with the two halves of MPA on either side. The start-up devices take the left ends of both rows. Because a device's pads make its footprint lopsided, each device is placed in a slot that is symmetric about its Activ, so that a mirrored device lands at the same distance from the axis as its unmirrored partner.

The cell is 258.4 µm by 35.5 µm. Its length comes from the NMOS row, where the nine NMOS devices, most of them four fingers at L = 8 µm, stand side by side.

Wells of other nets
-------------------

MPR has its body on its source ``vr``, and in the start-up stack MPU2 to MPU4 have theirs on their own sources too. Such a PMOS is drawn with ``own_well`` (``mos.py``). It gets an n+ tie under its source bar, joined to the source bar on Metal1, and an NWell that covers only the device and the tie. Every other PMOS keeps its body on vdd through the well of its row.

The n+ ring of the PMOS row still fills its row with NWell, except for a keep-out box around each of these wells. A keep-out is the device's well grown by 1.8 µm, the least p-well width between NWell regions of different nets (NW.b1). Devices are placed so that no other well enters a keep-out, and the ring grows so that every keep-out stays 0.24 µm inside its ties (NW.e). Keep-outs that come closer than 0.62 µm (NW.a) merge into one box, so that the row's well leaves no sliver between them. In the start-up stack the three wells stand exactly 1.8 µm apart. ``taps.guard_ring`` takes the keep-out boxes and refuses one that comes closer to the ties than that.

The rppd primitive
------------------

``resistor.py`` draws rppd as straight poly segments in series. The kit recognises an rppd where GatPoly lies under pSD, SalBlock and EXTBlock (Magic's technology file), and the kit's KLayout LVS deck also asks for PolyRes (128/0) over the body, so we draw all five layers. The body of a segment is the poly under SalBlock and PolyRes, so its width is the poly width and its length the SalBlock length. PolyRes covers exactly the body, because the LVS deck takes the width from the PolyRes edges and cuts the poly's connection wherever PolyRes lies. A poly head with one row of contacts closes each end, and neighbouring segments join head to head on Metal1, alternately at the top and at the bottom.

Several rppd of one width that the netlist joins in series, at nets that nothing else reaches, form one chain, and each of them becomes one segment. The bias schematic's resistor is ten rppd of 0.5 µm by 18.79 µm from vdd to ``vr``, so the cell holds ten segments in one ring, and both ends come out at the bottom. A lone rppd longer than 40 µm is folded into an even number of equal segments (within one 5 nm grid step). Note that every extra segment adds the resistance of two heads, which the kit's model puts at 35 Ω·µm over the width for each head, so a fold costs about 0.27 µm over the length in relative resistance (0.3% for each extra segment at 100 µm).

.. list-table::
   :header-rows: 1

   * - rule
     - value (µm)
     - section
     - used for
   * - Rppd.a, Rppd.e
     - 0.50
     - 6.3
     - least width and least SalBlock length of the body
   * - Rppd.b, Rppd.d
     - 0.18
     - 6.3
     - pSD and EXTBlock around all of the poly
   * - Rppd.c
     - 0.20
     - 6.3
     - SalBlock to the contacts, both least and greatest, so each head holds one row of contacts
   * - Sal.b, Sal.c
     - 0.42, 0.20
     - 5.13
     - SalBlock past the poly's sides, and between segments, which keeps 0.82 µm of poly space
   * - EXTB.c
     - 0.31
     - 5.12
     - EXTBlock to other pSD; the ring stands 1 µm clear of the resistor's EXTBlock

The primitive accepts w and l from 0.5 µm to 1 mm on the 5 nm grid. The kit's rppd generator states no upper limit, so we took that of its rsil and rpnd generators. A bent body (b other than 0) is refused, since the primitive draws only straight segments. The reader takes an rppd line in xschem's LVS form (``RR1 p m VALUE $SUB=body $[rppd] w= l= b= m=``, whose value expression it does not read) or as a subcircuit call (``XR1 p m body rppd w= l= b= m=``). The body must be vss, because the resistor lies over the substrate.

Bias generator ports
--------------------

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - vdd
     - Metal1 (8/2, 8/25)
     - upper side of the n+ ring
   * - vss
     - Metal1 (8/2, 8/25)
     - lower side of the NMOS row's p+ ring
   * - ib1 to ib5
     - Metal3 (30/2, 30/25)
     - left end of the net's track

Bias generator results
----------------------

At commit df06f25, with the bias schematic of commit d156fbb, ``PATH=$PWD/.venv/bin:$PATH signoff run signoff/lpf5.toml --only drc,lvs,pex -v`` gave these results for lpf5_bias.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - pass, no violation of the kit's main and extra rules (the cell holds no MIM, so MIM.gR does not appear)
   * - lvs
     - pass, 25 devices and 7 ports match, ports in the configuration's order
   * - pex
     - pass, 294.7 fF of wiring capacitance
   * - lpf5_bias.area_um2
     - 9176.1

``signoff extract signoff/lpf5.toml lpf5_bias`` writes ``build/extracted/lpf5_bias.spice`` with the ten rppd segments at w = 0.5 µm and l = 18.79 µm, and ``make extracted`` runs it with the arrays. As a second opinion on the resistor we ran the kit's KLayout LVS deck on the same layout and the xschem netlist::

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/lpf5_bias.gds \
        --netlist=build/spice/lpf5_bias.spice --run_dir=build/klvs --topcell=lpf5_bias

It reported the netlists as matching, with the ten segments merged into one rppd of w = 0.5 µm and l = 187.9 µm.

Tests
-----

``tests/test_layout_primitives.py``, ``tests/test_layout_route.py`` and ``tests/test_layout_ota.py`` build the primitives and an OTA from a stand-in netlist of the same topology, with no call to sign-off. They check one gate per finger and the contact count against a hand calculation, ThickGateOx around every gate, the implants and wells, closed and contacted guard rings, via enclosures, the channel's refusal of straps that would touch, gate area per device against w times l of the netlist, the common centroid of the input pair and a label for every port. A missing netlist and each kind of garbled device line make the reader raise.

``tests/test_layout_resistor.py`` holds the drawn rppd body to the netlist's w and l, checks the five recognition layers, the contacts exactly 0.2 µm from SalBlock, the series joins and the size limits one grid step either side. ``tests/test_layout_lpf5_bias.py`` builds the bias cell from a stand-in netlist of the same topology (``tests/cases/lpf5_bias_stand_in.spice``) and checks the gate areas, the resistor body, a ring around each group, the wells of other nets at NW.b1, the symmetric placement, a label on metal for every port, where chains of rppd form and break, and the one-line refusal of a netlist that the floorplan can't draw.
