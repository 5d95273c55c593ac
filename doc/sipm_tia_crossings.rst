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

Every run below is on the layout, sizes and benches of 2880180, with 1 pF at IN and at OUT for the 1 pF benches and the SiPM family of the specification (Rq/N of 1, 3 and 10 kOhm, Cg of 0.02 and 0.1 pF, 1 pF load) for ``loop_sipm`` and ``sipm_pulse``, and extracts the layout afresh.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - X1
     - ``signoff sim signoff/sipm_tia_crossings.toml ac noise psrr loop --corner slow_cold,fast_hot,ss_low_passives,ff_high_passives --samples 0 --at cdet=1p --at cload=1p``
   * - X2
     - the same for ``step``
   * - X3
     - the same for ``pulse``, with ``--out build/signoff/x3``
   * - X4
     - ``signoff sim signoff/sipm_tia.toml pulse --corner slow --samples 20 --at cdet=1p --at cload=1p``
   * - X5
     - ``signoff sim signoff/sipm_tia_crossings.toml loop_sipm --corner slow_cold,fast_hot,ss_low_passives,ff_high_passives``
   * - X6
     - the same for ``sipm_pulse``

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
     - 5.492
     - 4.600
     - 4.600
     - 5.493
     - X1
   * - bandwidth (MHz)
     - 200 or more
     - 215
     - 233
     - 252
     - 219
     - X1
   * - noise at 10 MHz (pA/rtHz)
     - 5 or less
     - 1.91
     - 2.64
     - 2.61
     - 1.93
     - X1
   * - supply current (mA)
     - 3 or less
     - 1.09
     - 2.48
     - 2.24
     - 1.36
     - X1
   * - linear range (V)
     - 0.4 or more
     - 0.475
     - 0.543
     - 0.433
     - 0.680
     - X3
   * - overshoot (%)
     - 10 or less
     - 6.6
     - 4.0
     - 6.7
     - 7.1
     - X2
   * - phase margin with the SiPM family, least (deg)
     - 45 or more
     - 51.1
     - 57.9
     - 52.2
     - 55.4
     - X5
   * - ringing after 30 fC through the SiPM, largest (%)
     - 1 or less (own row)
     - 0.83
     - 0.69
     - 0.66
     - 0.80
     - X6
   * - phase margin (deg, stretch)
     - 60 or more
     - 61.5
     - 65.4
     - 62.2
     - 64.3
     - X1
   * - supply rejection at 1 MHz (dB, stretch)
     - 40 or more
     - 5.9
     - 5.4
     - 5.0
     - 6.4
     - X1

The overshoot is the worst edge of the step bench (steps of 2 to 90 uA and their returns): the 20 uA step at slow_cold, the 40 uA step at fast_hot and ss_low_passives and the 90 uA step at ff_high_passives. The least SiPM margin is always the member with 10 kOhm and 0.02 pF, and so is the largest ringing figure, which is the cells' own recovery through the quench resistance. With 1 and 3 kOhm the ringing figure stays under 0.011 % at every crossing.

At the slow corner, over 20 mismatch samples (run X4), the range is 0.450 to 0.482 V (standard deviation 7.9 mV) against 0.471 V without mismatch, and the incremental figure 0.426 to 0.461 V. The worst sample is sample 4. The sign-off itself samples only at tt, where the range is 0.549 to 0.583 V.

Every crossing holds every binding row and the project's own rows. The least margins are the SiPM phase margin at slow_cold (51.1 degrees against 45), the ringing at slow_cold (0.83 % against 1 %), the bandwidth at slow_cold (215 MHz against 200 MHz) and the range at ss_low_passives (0.433 V against 0.4 V, which is also the least on the flat deck, 0.473 V secant). No crossing is kept as an extra corner, because none misses a row.

The design of 0e551e7, before the cascode current fell to 2 I0, overshot 12.1 % at ss_low_passives on the return from the 90 uA step, with 8.2, 4.1 and 5.1 % at the other crossings (the same command as X2 on that design). ``sipm_tia_design.rst`` lists what was tried.
