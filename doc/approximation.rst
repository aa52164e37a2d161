Approximation
=============

Step 1 of the tool reads a low-pass specification and finds the order and transfer function of the filter. The order comes from closed forms in A_PB, A_Ω and Ω = ω_SB/ω_PB. The denominator of a Butterworth function is then built from its poles on the unit circle, with the passband edge at 1 rad/s and 3 dB. The tables go to n = 10, the same range as the filter reference text, Tables 8.4-1a and 8.4-1b. Only Butterworth coefficients are built. A Chebyshev or elliptic specification gets its order from ``goplas orders`` and is refused by ``goplas design``.

When A_PB is not 3 dB, the normalised passband edge is not at 1 rad/s. We scale by Ω\ :sub:`n` = ω_PB/ε\ :sup:`1/n` with ε = √(10\ :sup:`A_PB/10` − 1), so that the filter loses exactly A_PB at ω_PB. The record carries the response type, A_PB, ε and Ω\ :sub:`n` so that the ladder step builds the filter the specification asked for and not a 3 dB Butterworth of the same order.

Specification
-------------

``designs/lpf5.toml`` holds lpf5, the filter of the filter reference text, Example 8.4-3. Units are SI and angular frequencies are in rad/s. Hz appears only in printed output.

.. list-table::
   :header-rows: 1

   * - key
     - lpf5
     - meaning
   * - ``name``
     - lpf5
     - build folder name
   * - ``approximation.response``
     - butterworth
     - butterworth, chebyshev or elliptic
   * - ``approximation.a_pb_db``
     - 3.0103
     - attenuation at the passband edge, 10 log10 2 dB
   * - ``approximation.a_stop_db``
     - 30
     - least attenuation at the stopband edge, dB
   * - ``approximation.omega_pb``
     - 2000π
     - passband edge, rad/s
   * - ``approximation.omega_sb``
     - 4000π
     - stopband edge, rad/s
   * - ``clock.period``
     - 10 µs
     - clock period, 100 kHz
   * - ``supply.vdd``
     - 3.3 V
     - supply
   * - ``load.capacitance``
     - 2 pF
     - load on each output
   * - ``targets.noise``
     - 100 µV
     - output noise, rms
   * - ``targets.thd_db``
     - −60
     - THD, dB

Every key is required and unknown keys are refused. A bad value raises ``SpecError`` with the key in the message, and the command exits with status 1 after one error line. Every number must be finite, the clock period, supply, load and noise must be above 0, and the THD target must be below 0. The bounds below keep every value where a designer would put it and keep the order formulas finite. ``goplas orders`` holds ``--apb``, ``--astop`` and ``--omega`` to the same bounds, and the Butterworth order of ``goplas design`` must be at most 10.

.. list-table::
   :header-rows: 1

   * - key
     - bound
     - reason
   * - ``name``
     - letters, digits, ``_`` and ``-``, at most 32 characters
     - it becomes the top cell name, and classic GDSII holds 32 characters
   * - ``approximation.a_pb_db``
     - 0.01 dB to 10 dB
     - a 0.1% capacitor ratio alone moves the gain by 0.009 dB, and above 10 dB the passband edge lies in the transition band
   * - ``approximation.a_stop_db``
     - above A_PB, at most 150 dB
     - more is past the dynamic range of any switched-capacitor filter
   * - ``approximation.omega_pb``
     - 2π·1 Hz to 2π·1 MHz
     - below, the held charge leaks through the switches between samples, and above, the amplifiers get less than 50 ns to settle at ten times the edge
   * - ``approximation.omega_sb``
     - 1.01 to 1000 times ω_PB
     - a transition band under 1% or over three decades
   * - ``clock.period``
     - see Ladder and integrators
     - checked by the integrator stage against the edge and the capacitor ratios

An order past the tables is refused with the attenuation that order 10 reaches at ω_SB and the ω_SB at which order 10 meets A_Ω.

Running it
----------

::

   goplas design designs/lpf5.toml        # writes build/lpf5/design.json
   goplas orders --apb 1 --astop 24 --omega 2
   goplas orders --example 8.4-2

Before ``pip install -e .`` the same commands run as ``.venv/bin/python -m goplas``.

Design record
-------------

``build/lpf5/design.json`` is one JSON object written with sorted keys. ``goplas design`` runs a list of stages (``STAGES`` in ``goplas/cli.py``), and each stage adds one object under its own name. Later steps append their stages to that list. A NaN from any stage stops the write. The record is written to ``design.json.partial`` and then renamed, so a run that fails leaves an earlier record as it was and removes its partial file. A ``--build`` folder that can't be made or written is refused with one error line naming ``--build``.

.. list-table::
   :header-rows: 1

   * - key
     - contents
   * - ``design``
     - name from the specification
   * - ``tool``
     - ``name`` and ``version`` (``goplas.__version__``)
   * - ``specification``
     - ``path`` as given, ``sha256`` of the file's bytes, and the checked ``values``
   * - ``approximation.response``, ``a_pb_db``, ``a_stop_db``
     - as specified
   * - ``approximation.omega_pb``, ``omega_sb``, ``omega_ratio``
     - band edges in rad/s and their ratio Ω
   * - ``approximation.order_exact``, ``order``
     - closed-form order and the integer above it
   * - ``approximation.stopband_attenuation_db``
     - attenuation of the chosen order at ω_SB
   * - ``approximation.epsilon``, ``omega_n``
     - ε and Ω\ :sub:`n` = ω_PB/ε\ :sup:`1/n` in rad/s
   * - ``approximation.coefficients``
     - b1 to b(n−1) of s\ :sup:`n` + … + b1·s + 1, as Table 8.4-1a lists them
   * - ``approximation.poles``
     - [real, imaginary] of each normalised pole, the upper pole of each pair first and the real pole last
   * - ``approximation.quadratic_factors``
     - b1 of each s\ :sup:`2` + b1·s + 1, lowest damping first, as Table 8.4-1b

For lpf5 the record holds n = 5 (4.982 exact), 30.11 dB at 2 kHz, ε = 1 and Ω\ :sub:`n` = 2000π rad/s.

Orders against the nomographs
-----------------------------

The filter reference text reads its orders from nomographs (Figs. 8.4-7, 8.4-9 and 8.4-10). ``goplas orders --example 8.4-2`` puts the closed forms beside the readings of Example 8.4-2. This is its output at commit eeef7ee.

::

   A_PB 3 dB, A_Omega 40 dB, Omega 2, the filter reference text, Example 8.4-2

   response      closed form  order  A at Omega  nomograph  A at Omega
   butterworth         6.647      7    42.12 dB          -
   chebyshev           4.025      5    51.15 dB          4    39.72 dB
   elliptic            2.983      3    40.30 dB          3    40.30 dB

   chebyshev: the closed form gives 4.025, so order 5, and Fig. 8.4-9 reads 4. Order 4 gives 39.72 dB at Omega = 2, 0.28 dB short of 40 dB. We expect this difference. The closed form is 0.025 of an order from the reading, which a nomograph can't resolve.
   elliptic: the closed form and Fig. 8.4-10 agree on order 3.

The Chebyshev reading of 4 misses A_Ω by 0.28 dB, and ``scipy.signal.cheb1ord`` also gives 5. We keep the closed form and only show the reading. The Butterworth orders of Examples 8.4-1 (7) and 8.4-3 (5) agree with the closed form.

Where the reference text differs
--------------------------------

.. list-table::
   :header-rows: 1

   * - item
     - printed
     - closed form
   * - Example 8.4-2, Chebyshev order
     - 4
     - 4.025, so 5
   * - Table 8.4-1b, b1 at n = 4, 5, 6, 8, 9 and 10 (nine entries)
     - last digit one above or below, e.g. 0.61804 and 1.61804 at n = 5
     - 0.618034 and 1.618034. Each printed value is twice the rounded pole, so it is off by up to one unit.
   * - Table 8.4-1b, note on odd orders
     - a pole at s = 1
     - the pole is at s = −1
   * - Example 8.4-3, passband attenuation
     - A_PB given as −3 dB
     - A_PB is an attenuation, so +3 dB

Tests
-----

``tests/test_approximation.py`` and ``tests/test_spec.py`` hold the cases. The reference text's numbers are in ``tests/fixtures/approximation_*.txt``, which ``python3 tests/fixtures/extract.py`` writes from the copy of the reference text beside them. It takes the tables' rows as they stand and reads the nomograph orders of Examples 8.4-1 to 8.4-3 from the sentences that state them. Table 8.4-1a matches to the printed digits for n = 2 to 10, and the poles of Table 8.4-1b match to the printed digits. The quadratic factors match within one unit of the last digit. The strict comparisons of the rows above are kept as expected failures, seven in all. The magnitude from the coefficients is compared with ``scipy.signal.butter`` for n = 1 to 10, and the three orders with ``scipy.signal.buttord``, ``cheb1ord`` and ``ellipord`` on six specifications. The 1 dB case of A_PB = 1 dB, A_Ω = 24 dB and Ω = 2 gives 4.96, so n = 5, and Ω\ :sub:`n` of 1144.7 Hz for a 1 kHz passband edge. At commit eeef7ee ``pytest tests/test_approximation.py tests/test_spec.py`` gives 130 passed and 7 expected failures.
