sipm_tia at the crossings
=========================

The specification names three corners, and the sign-off judges every row at them. Its ranges of supply, temperature and passives also allow four crossings, which the sizing study ran on the flat deck and which are run here once on the extracted amplifier, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - VDD (V)
     - Temperature (C)
   * - slow_cold
     - ss
     - high
     - 1.14
     - -40
   * - fast_hot
     - ff
     - low
     - 1.14
     - 85
   * - ss_low_passives
     - ss
     - low
     - 1.14
     - 85
   * - ff_high_passives
     - ff
     - high
     - 1.26
     - -40

``signoff/sipm_tia_crossings.toml`` includes the sign-off configuration and adds the four crossings as corners, so the crossings run on the same extracted netlists and benches with ``signoff sim``. CI does not run it.

Runs
----

Every run below is on the layout, sizes and benches of 1b558e3, with 1 pF at IN and at OUT for the 1 pF benches and the SiPM family of the specification (Rq/N of 1, 3 and 10 kOhm, Cg of 0.02 and 0.1 pF, 1 pF load) for ``loop_sipm`` and ``sipm_pulse``, and extracts the layout afresh.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - X7
     - ``signoff sim signoff/sipm_tia_crossings.toml ac noise psrr loop --corner slow_cold,fast_hot,ss_low_passives,ff_high_passives --samples 0 --at cdet=1p --at cload=1p``
   * - X8
     - the same for ``step``, with the corners tt, slow and fast added
   * - X9
     - the same as X7 for ``pulse``
   * - X10
     - ``signoff sim signoff/sipm_tia.toml pulse --corner slow --samples 20 --at cdet=1p --at cload=1p``
   * - X11
     - ``signoff sim signoff/sipm_tia_crossings.toml loop_sipm --corner slow_cold,fast_hot,ss_low_passives,ff_high_passives``
   * - X12
     - the same for ``sipm_pulse``
   * - M2
     - ``signoff sim signoff/sipm_tia.toml ac --corner slow --samples 20 --at cdet=1p --at cload=1p``
   * - M3
     - ``signoff sim signoff/sipm_tia.toml loop_sipm --corner slow --samples 20 --at rs=10k --at cg=0.02p --at cload=1p``

Figures
-------

.. list-table:: Extracted amplifier at the crossings
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - ss_low_passives
     - ff_high_passives
     - Run
   * - transimpedance (kOhm)
     - 4.25 to 5.75
     - 5.489
     - 4.598
     - 4.598
     - 5.491
     - X7
   * - bandwidth (MHz)
     - 200 or more
     - 225
     - 243
     - 264
     - 220
     - X7
   * - noise at 10 MHz (pA/rtHz)
     - 5 or less
     - 1.88
     - 2.56
     - 2.54
     - 1.90
     - X7
   * - supply current (mA)
     - 3 or less
     - 1.08
     - 2.51
     - 2.32
     - 1.31
     - X7
   * - linear range (V)
     - 0.4 or more
     - 0.477
     - 0.544
     - 0.427
     - 0.689
     - X9
   * - overshoot (%)
     - 10 or less
     - 6.3
     - 4.3
     - 6.7
     - 6.7
     - X8
   * - phase margin with the SiPM family, least (deg)
     - 45 or more
     - 50.9
     - 57.4
     - 51.9
     - 55.7
     - X11
   * - ringing after 30 fC through the SiPM, largest (%)
     - 1 or less (own row)
     - 0.80
     - 0.67
     - 0.64
     - 0.80
     - X12
   * - phase margin (deg, stretch)
     - 60 or more
     - 61.9
     - 65.5
     - 62.4
     - 64.8
     - X7
   * - supply rejection at 1 MHz (dB, stretch)
     - 40 or more
     - 5.8
     - 5.3
     - 4.9
     - 6.3
     - X7

The overshoot is the worst edge of the step bench (steps of 2 to 90 uA and their returns): the 20 uA step at slow_cold, the 40 uA step at fast_hot and ss_low_passives and the 90 uA step at ff_high_passives. The 90 uA step drives the amplifier past its range at slow_cold, and the return from it takes 30 to 35 ns to settle there (``sipm_tia_design.rst``), so the bench holds its last plateau 60 ns. That return overshoots 5.78 % at slow_cold. At tt, slow and fast the worst edges of run X8 are 4.7, 5.9 and 7.3 %. The least SiPM margin is always the member with 10 kOhm and 0.02 pF, and so is the largest ringing figure, which is the cells' own recovery through the quench resistance. With 1 and 3 kOhm the ringing figure stays under 0.012 % at every crossing.

Every crossing holds every binding row and the project's own rows. The least margins are the SiPM phase margin at slow_cold (50.9 degrees against 45), the ringing at slow_cold (0.80 % against 1 %), the bandwidth at ff_high_passives (220 MHz against 200 MHz) and the range at ss_low_passives (0.427 V against 0.4 V). No crossing is kept as an extra corner, because none misses a row.

Mismatch at the slow corner
---------------------------

The sign-off samples mismatch only at tt, so the rows that the specification samples are also run over 20 mismatch samples at slow, the corner with the least bandwidth, range and SiPM margin of the three. The seeds are the sign-off's own fixed seeds.

.. list-table:: Extracted amplifier at slow over 20 mismatch samples
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Greatest
     - Mean
     - Standard deviation
     - Without mismatch
     - Run
   * - bandwidth (MHz)
     - 200 or more
     - 218.3
     - 240.0
     - 227.3
     - 5.37
     - 227.3
     - M2
   * - transimpedance (kOhm)
     - 4.25 to 5.75
     - 5.587
     - 5.625
     - 5.600
     - 0.010
     - 5.591
     - M2
   * - phase margin with 10 kOhm and 0.02 pF (deg)
     - 45 or more
     - 52.4
     - 54.3
     - 53.3
     - 0.55
     - 53.3
     - M3
   * - linear range (V)
     - 0.4 or more
     - 0.462
     - 0.481
     - 0.471
     - 0.0048
     - 0.470
     - X10

The bandwidth's mean less three standard deviations is 211.2 MHz. On 9acd471, before the bias chain grew and the cascode current rose to 2.5 I0, the same command as M2 gave 201.5 to 234.3 MHz with a mean of 216.5 MHz and a standard deviation of 9.07 MHz (run M1), 189.3 MHz less three standard deviations. The incremental range of run X10 is 0.437 to 0.460 V, and the worst sample of the range is sample 3. The loop crosses unity at 160.6 to 174.2 MHz in run M3.

The design of 0e551e7, before the cascode current fell to 2 I0, overshot 12.1 % at ss_low_passives on the return from the 90 uA step, with 8.2, 4.1 and 5.1 % at the other crossings (the same command as X8 on that design, with the 30 ns last plateau of the bench at that time). ``sipm_tia_design.rst`` lists what was tried.
