Trim switches
=============

Each bit of a trim bank is a capacitor between the virtual ground ``vg`` of its integrator and a bottom plate ``tK`` of its own. The cell ``lpf5_trim`` ties every such plate either to its half's OTA output, where the bit adds to the integrating capacitor, or to vcm, where it only loads the virtual ground. There is one instance for each trimmed integrator (3 and 2), and both instances share the static code ``trim[3:0]``. A plate is never left floating, because for every value of its bit exactly one of its two switches conducts.

The record figures on this page come from ``.venv/bin/python -m goplas.cli design designs/lpf5.toml`` at commit 9ab8193 and are read from ``switches.trim`` in ``build/lpf5/design.json``.

Circuit
-------

For bit K and each half, the plate ``tKp`` (``tKn``) has a transmission gate to ``outp`` (``outn``) and a single NMOS to vcm, as the plan's switch rule asks: a transmission gate where the switch carries a signal, and an NMOS where it ties a node to vcm. The gate's NMOS is driven by ``trimK`` and its PMOS by the complement ``trimKb``, which also drives the NMOS to vcm. The complement comes from an inverter of our own (sg13_hv_nmos and sg13_hv_pmos at 3.3 V) for each bit, inside the cell.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``vdd``, ``vss``
     - supply
     - 3.3 V and ground, also the PMOS and NMOS bodies
   * - ``vcm``
     - input
     - analog ground, 1.65 V
   * - ``outp``, ``outn``
     - inout
     - the trimmed integrator's OTA outputs
   * - ``t0p`` to ``t3p``, ``t0n`` to ``t3n``
     - inout
     - bottom plates of the bank's bits in the integrator's array (``lpf5_caps3`` or ``lpf5_caps2``)
   * - ``trim0`` to ``trim3``
     - input
     - trim code, static 3.3 V CMOS, high sets the bit

.. list-table::
   :header-rows: 1

   * - instance (bit K, half P or N)
     - device
     - between
     - gate
   * - ``MNOK<half>``
     - sg13_hv_nmos
     - plate and output
     - ``trimK``
   * - ``MPOK<half>``
     - sg13_hv_pmos
     - plate and output
     - ``trimKb``
   * - ``MNVK<half>``
     - sg13_hv_nmos
     - plate and vcm
     - ``trimKb``
   * - ``MPIK``, ``MNIK``
     - inverter
     - ``trimK`` to ``trimKb``
     -

The cell holds 32 MOS devices: 24 switches (three for each of eight plates) and 8 in the four inverters. The plan's minimal count of 56 for both banks took one set of inverters for the two banks, and a cell of its own for each integrator costs 8 more.

``cells/write_trim.py`` writes ``cells/lpf5_trim.sch`` and ``cells/lpf5_trim.sym`` from the record (``make trim-cell``), and sign-off holds the committed files equal to the ones it writes. Both instances use the one cell, so each switch is drawn at the larger of the two banks' sizes for its bit.

Sizes
-----

The switch stage sizes the trim group with the rule of every other switch: the least width on the 5 nm grid whose worst R_on at slow_hot, times the bit's capacitance at wcs, is at most 1/20 of the phase time (175 ns at the 10 µs clock, see the switch note). The transmission gate is judged over the output swing of 0.6 to 2.7 V, and the NMOS from 0.6 V to vcm.

The capacitance is the bit alone. The bit's top plate sits on the virtual ground, which the OTA holds, so during a transfer the switch and the bit form R_on in series with C\ :sub:`bit`, beside the integrating capacitor. The bit's share of the feedback charge then follows the output with the time constant R_on·C\ :sub:`bit`, and anything else in series only shortens it. At 1/20 of the phase that share has settled to e\ :sup:`−20` of its step by the end of the phase, far below the OTA's own 0.05%, so the OTA stays the limit. The code is static, so the trim switches inject no charge in a clock period and have no injection row.

.. list-table::
   :header-rows: 1

   * - bit
     - C at wcs, integrator 3 (pF)
     - R_on·C, gate / NMOS (ns)
     - C at wcs, integrator 2 (pF)
     - R_on·C, gate / NMOS (ns)
   * - 0
     - 0.187
     - 10.9 / 5.1
     - 0.163
     - 9.5 / 4.5
   * - 1
     - 0.375
     - 21.9 / 10.3
     - 0.325
     - 19.0 / 8.9
   * - 2
     - 0.749
     - 43.8 / 20.6
     - 0.651
     - 38.0 / 17.9
   * - 3
     - 1.498
     - 87.6 / 41.2
     - 1.301
     - 76.1 / 35.8

Every switch meets the limit at the kit's least active width of 0.15 µm, where the gate's worst R_on is 58.5 kΩ (at 2.32 V) and the NMOS's 27.5 kΩ (at vcm). The largest figure is bit 3 of integrator 3, at half the limit. The layout draws a contact on every finger, so each device is drawn at one contacted finger, 0.30 µm, with the shortest gates (0.45 µm NMOS, 0.40 µm PMOS). The record keeps both widths (``w_nm`` and ``drawn_w_nm``) and the sweeps of the drawn devices, whose worst R_on is 31.2 kΩ for the gate and 19.8 kΩ for the NMOS. The inverters only hold static gates, so they are the least hv devices, drawn at the same 0.30 µm.

``goplas check`` judges the 16 R_on·C rows again from the record. It recomputes each bit's capacitance from ``sizing.trim`` and refuses a record whose bits differ from the trim capacitors of the arrays, whose trim banks are for other integrators than ``sizing.trim`` names, or whose drawn widths are not the sized width raised to one contacted finger.

Layout
------

``goplas.layout.lpf5_trim`` draws the cell from its netlist, with the row and channel scheme of the bias generator. The 20 NMOS devices form one row in a p+ guard ring tied to vss, and the 12 PMOS devices one row in an n+ ring tied to vdd. Each bit takes a group of columns, with the p half's switches left of its inverter and the n half's mirrored to the right, so both halves of a bit see the same neighbours. The rows face a channel of 21 Metal3 tracks, one for each signal net, reached on Metal2 straps from the NMOS row and on Metal4 straps from the PMOS row. The inverters' sources go straight to their rings. Every signal port is labelled on Metal3 at the left end of its track, and vdd and vss on Metal1 of their rings. The cell is 53.2 by 17.9 µm.

Results
-------

Sign-off of the cell, from ``PATH=$PWD/.venv/bin:$PATH signoff run signoff/lpf5.toml --only drc,lvs,pex -v`` at commit 9ab8193:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation
   * - lvs
     - 32 devices and 17 ports match, port order as the configuration's
   * - pex
     - 128.1 fF of wiring capacitance
   * - area
     - 952 µm²

The schematic is also run in ngspice at every code (``.venv/bin/python -m pytest -q tests/test_trim_cell.py``, commit 9ab8193). Sixteen instances of the schematic netlist, one for each code, sit at slow_hot with ``outp`` at 2.2 V, ``outn`` at 1.1 V and vcm at 1.65 V. A 20 nA current is drawn from every plate, and 1 TΩ ties it to ground so that a floating plate still has an operating point. A plate's voltage below its node, over the current, is its resistance to that node. The test requires every plate at every code to sit on the node its bit selects, within 3% of the R_on that the record's sweep of the drawn device gives at that voltage.

.. list-table::
   :header-rows: 1

   * - plate tied to
     - R_on in the record (kΩ)
     - measured (kΩ)
   * - ``outp`` at 2.2 V, gate
     - 28.86
     - 28.85
   * - ``outn`` at 1.1 V, gate
     - 11.12
     - 11.10
   * - vcm, NMOS
     - 19.75
     - 19.75

All 128 plates agree within 0.17%. With the vcm NMOS of ``t2n`` taken out of a copy of the netlist, the test finds that plate off its node at exactly the eight codes with bit 2 clear, at about 99 MΩ, and a gate wired to the wrong bit is found as well.

Device count
------------

``goplas devices`` now counts the trim as two ``lpf5_trim`` cells from their netlist, 64 MOS, in place of the plan's minimum of 56 (see the timing note, Device count).
