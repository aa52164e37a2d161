Ladder and integrators
======================

Step 2 of the tool turns the approximation into the doubly terminated RLC ladder of the filter reference text, Fig. 8.5-14, and maps its leapfrog equations onto stray-insensitive switched-capacitor integrators at the clock. The ladder starts with a series inductor and has equal terminations of 1 Ω in its normalised form, so its DC gain is 1/2, or −6.02 dB. A Butterworth ladder of any order from 1 to 10 has g\ :sub:`k` = 2 sin((2k − 1)π/2n). An equally terminated Chebyshev ladder exists only for odd orders, and we build it from the usual recursion with the ripple set to A_PB. Elliptic and unknown response types, even Chebyshev orders and orders outside 1 to 10 are refused with a ``LadderError`` that names the value.

The stage takes the response type and A_PB from the record, not only the order. For Butterworth it denormalises with Ω\ :sub:`n` = ω_PB/ε\ :sup:`1/n`, and for Chebyshev with Ω\ :sub:`n` = ω_PB. If the record's ``omega_n`` disagrees with this, the stage fails rather than build a 3 dB ladder for a 1 dB specification. All frequencies are in rad/s.

Leapfrog equations
------------------

The loop equation of each series inductor and the node equation of each shunt capacitor are written in sympy and solved for the integrand variable in integrator form, for any order. Currents become voltage analogs V′ = R·I with R = 1, and the last state is Vout. For n = 5 the result equals Eqs. 8.5-64, 8.5-66, 8.5-68, 8.5-70 and 8.5-73, and n = 3 comes from the same code. The gain constant of each input times Ω\ :sub:`n`\ T is its capacitor ratio, as in Eqs. 8.5-79 and 8.5-80, so the input branch of integrator 1 equals its V2 branch (α11 = α21). Frequency and impedance denormalisation follow Table 8.4-2. The record's SI elements use a 1 kΩ load, and that level does not enter the capacitor ratios.

Integrator mapping
------------------

Odd integrators are inverting. Their coupling branches are delay-free (Fig. 8.5-12) and they integrate in φ2. Even integrators are non-inverting. Their coupling branches are delayed (Fig. 8.5-11 with its phases exchanged) and they integrate in φ1. Every coupling branch then samples its source on φ2 and sees it half a period late, so each branch is c·z\ :sup:`−1/2`/(1 − z\ :sup:`−1`). Each two-integrator loop holds one delay-free and one delayed branch, which makes it an LDI pair. The integrator outputs carry the signs +, +, −, −, + against the ladder states, and the filter is non-inverting. The filter is fully differential, so the sign of any branch is set by its wiring.

A damping branch feeds an integrator back to itself and can't be half a period late. With all damping delay-free the edge moves up 0.6%, and with all damping delayed it moves down 0.6% (design review R7). We split each damping capacitor into equal delay-free and delayed halves. The pair gives z\ :sup:`−1/2`·cos(ωT/2), which is exact in phase and 0.05% low in magnitude at 1 kHz. The rest of the edge error is left to the z-domain trim.

Dynamic-range scaling makes the peak gain from the input to every integrator output, between 0 and fs/2, equal to the peak gain to the filter output. We compute the peaks in the z-domain model of the integrator equations with ideal amplifiers, keeping the half-period delays as z\ :sup:`−1/2`. The search is a grid of 4001 linear and 4001 logarithmic points refined with Brent's method. Integrator k is scaled by λ\ :sub:`k` = M\ :sub:`out`/M\ :sub:`k`, so the branches into it are multiplied by λ\ :sub:`k` and the branches out of it divided by λ\ :sub:`k`. The output integrator keeps λ = 1, so the input-to-output response does not change.

The clock must be at least ten times the larger of ω_PB and Ω\ :sub:`n`, over 2π. It must also be slow enough that every capacitor ratio, before and after scaling, is at least 1/600. The unit is the least capacitor that noise and matching allow, so a branch holds at least one unit, and a smaller ratio would need an integrating capacitor larger than the whole filter's 600 units. For lpf5 the ratio bound puts the fastest clock near 1.58 MHz, and at ten times its edge every Butterworth order from 1 to 10 has ratios more than 50 times above the bound. Both checks name ``clock.period``. An unknown integrator kind, two adjacent integrators of the same kind and an unknown damping placement are refused.

Entry points
------------

.. list-table::
   :header-rows: 1

   * - function
     - use
   * - ``goplas.ladder.ladder_stage(record, spec)``
     - returns the ``ladder`` object of the record
   * - ``goplas.integrators.integrators_stage(record, spec)``
     - returns the ``integrators`` object, after the ladder stage
   * - ``goplas.tables.integrator_error_table()``
     - text of Table 8.5-1 from Eqs. 8.5-50 and 8.5-51
   * - ``goplas.bandpass.lowpass_to_bandpass(num, den, centre, bandwidth)``
     - band-pass transfer function by Eq. 8.4-12, for the band-pass variant
   * - ``python -m goplas.integrators SPEC [--damping split|delay-free|delayed]``
     - prints the ladder, branches and response of a specification

The spec may be the ``Spec`` of ``goplas.spec`` or a dictionary, and the clock is read from ``clock_period`` or ``clock_hz``.

Record
------

.. list-table::
   :header-rows: 1

   * - key
     - contents
   * - ``ladder.response``, ``order``, ``a_pb_db``, ``termination``
     - as used to build the prototype
   * - ``ladder.g``, ``source_normalised``, ``load_normalised``, ``dc_gain``
     - element values from the source end, terminations, DC gain
   * - ``ladder.omega_n``, ``impedance_scale``, ``source_ohm``, ``load_ohm``
     - Ω\ :sub:`n` in rad/s, z\ :sub:`n` and the SI terminations
   * - ``ladder.elements``
     - name, kind, normalised value and SI value in H or F of each element
   * - ``ladder.equations``, ``gain_constants``
     - leapfrog equations as text, and the gain constant of each input in prototype rad/s
   * - ``integrators.clock_hz``, ``omega_n_t``, ``damping``
     - clock, Ω\ :sub:`n`\ T and the damping placement
   * - ``integrators.integrators[]``
     - ``index``, ``state``, ``output_sign``, ``kind``, ``transfer_phase``, ``samples_on``, ``peak_unscaled``, ``peak_frequency_hz``, ``scale`` and ``branches``
   * - ``integrators.integrators[].branches[]``
     - ``source`` (``vin`` or ``int``\ k), ``role``, ``sign``, ``type``, ``sample_phase``, ``delay_periods``, ``ratio_unscaled`` and ``ratio_scaled`` as C\ :sub:`branch`/C\ :sub:`int`
   * - ``integrators.response``
     - model, DC gain and its sign, −3 dB and A_PB edges, loss at ω_SB and the scaled peak gains

lpf5
----

The numbers below were printed by ``.venv/bin/python -m goplas.integrators designs/lpf5.toml`` at commit 971f3d3. Ω\ :sub:`n` is 2000π rad/s and T is 10 µs, so Ω\ :sub:`n`\ T = 0.0628319.

.. list-table::
   :header-rows: 1

   * - element
     - g
     - value at 1 kΩ
     - unscaled ratio
   * - L1
     - 0.6180
     - 98.36 mH
     - 0.10166
   * - C2
     - 1.6180
     - 257.5 nF
     - 0.03883
   * - L3
     - 2.0000
     - 318.3 mH
     - 0.03142
   * - C4
     - 1.6180
     - 257.5 nF
     - 0.03883
   * - L5
     - 0.6180
     - 98.36 mH
     - 0.10166

Each damping half is 0.05083. Scaling moves the unscaled peaks of 0.9697, 0.8221, 0.6415, 0.5374 and 0.5000 to 0.5000 at every output. The branches of the scaled network follow.

==========  =====  ======  ========  ====  ==========  =====  ========  ======
integrator  state  source  role      sign  type        delay  unscaled  scaled
==========  =====  ======  ========  ====  ==========  =====  ========  ======
1           V1′    vin     input     +1    delayed     0.5    0.10166   0.05242
1           V1′    int1    damping   −1    delay-free  0.0    0.05083   0.05083
1           V1′    int1    damping   −1    delayed     1.0    0.05083   0.05083
1           V1′    int2    coupling  −1    delay-free  0.5    0.10166   0.08620
2           V2     int1    coupling  +1    delayed     0.5    0.03883   0.04580
2           V2     int3    coupling  +1    delayed     0.5    0.03883   0.03030
3           V3′    int2    coupling  −1    delay-free  0.5    0.03142   0.04026
3           V3′    int4    coupling  −1    delay-free  0.5    0.03142   0.02632
4           V4     int3    coupling  +1    delayed     0.5    0.03883   0.04636
4           V4     int5    coupling  +1    delayed     0.5    0.03883   0.03613
5           Vout   int4    coupling  −1    delay-free  0.5    0.10166   0.10925
5           Vout   int5    damping   −1    delay-free  0.0    0.05083   0.05083
5           Vout   int5    damping   −1    delayed     1.0    0.05083   0.05083
==========  =====  ======  ========  ====  ==========  =====  ========  ======

The delay is in clock periods. The response of the scaled network, in the z-domain model with ideal amplifiers, depends on where the damping sits.

.. list-table::
   :header-rows: 1

   * - damping
     - DC gain
     - −3 dB edge
     - A_PB (3.0103 dB) edge
     - loss at 2 kHz
   * - split (design)
     - +0.5000, −6.02 dB
     - 1000.46 Hz
     - 1000.46 Hz
     - 30.06 dB
   * - all delay-free
     - +0.5000, −6.02 dB
     - 1006.41 Hz
     - 1006.41 Hz
     - 30.60 dB
   * - all delayed
     - +0.5000, −6.02 dB
     - 993.84 Hz
     - 993.84 Hz
     - 29.52 dB

The −3 dB edge is read at 10 log10(2) dB, as in the z-domain stage, and that is lpf5's A_PB, so the two edge columns agree. That column was printed by the same command with ``--damping`` at commit fed7dba. With the split, the output peaks 0.0004 dB above its DC gain. For a 1 dB Butterworth of the same order and edge, Ω\ :sub:`n` is 2π·1144.68 rad/s, the −3 dB edge is at 1144.8 Hz and the loss at 1 kHz is 1.0 dB.

Tests
-----

``tests/test_ladder.py``, ``tests/test_integrators.py``, ``tests/test_tables.py`` and ``tests/test_bandpass.py`` gave 106 passed at commit 971f3d3. They compare the g values with the formula for n = 3 and 5, the chain-matrix magnitude with 1/(2√(1 + ω\ :sup:`2n`)) for n = 1 to 10, and the Chebyshev and zero-source-resistance ladders with their own magnitudes. Example 8.4-4 is denormalised with a zero-resistance source and a 1000 Ω load, and L1 = 0.24591 H and C2 = 269.68 nF are held to a hand calculation. A time simulation of the leapfrog equations with ``scipy.integrate.solve_ivp`` matches the ladder's gain and phase. The lpf5 ratios, the split-damping edges, the equal peaks, the unchanged output after scaling and the 1 dB case are tested, and the z-domain output is held to the continuous ladder within 0.2% up to 1 kHz. Table 8.5-1 is extracted from the copy of the reference text into ``tests/fixtures/table_8_5_1.txt`` by ``python3 tests/fixtures/extract.py`` and matches at the printed digits. The band-pass transform matches ``scipy.signal.lp2bp`` on Butterworth, Chebyshev, elliptic and first-order low-passes. No SPICE run is part of this step, and the amplifiers are ideal throughout.
