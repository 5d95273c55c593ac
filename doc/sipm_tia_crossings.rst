sipm_tia at the crossings
=========================

The specification names three corners, and its ranges of supply, temperature and passives also allow their crossings. The sign-off judges every row at the three corners and at one crossing, ss_low_passives, where the range with 10 uA of detector dark current is least. The crossings below, which the sizing study ran on the flat deck, are run here once on the extracted amplifier, outside CI:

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
   * - ss_low_passives (a corner of the sign-off)
     - ss
     - low
     - 1.14
     - 85
   * - ff_high_passives
     - ff
     - high
     - 1.26
     - -40
   * - tt_1v14_high_passives
     - tt
     - high
     - 1.14
     - 27
   * - ff_1v14_high_passives
     - ff
     - high
     - 1.14
     - -40

``signoff/sipm_tia_crossings.toml`` includes the sign-off configuration and adds the other five crossings as corners, so the crossings run on the same extracted netlists and benches with ``signoff sim``. CI does not run it. The last two hold the low supply with high passives, where the bandwidth is least.

Runs
----

Every run below is on the sizes and layout of eddb952, with 1 pF at IN and at OUT for the 1 pF benches and the SiPM family of the specification (Rq/N of 1, 3 and 10 kOhm, Cg of 0.02 and 0.1 pF, 1 pF load) for ``loop_sipm`` and ``sipm_pulse``, and extracts the layout afresh.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - X13
     - ``signoff sim signoff/sipm_tia_crossings.toml ac noise psrr loop loop_sipm step pulse pulse_dc5 pulse_dc10 sipm_pulse --corner tt,slow,fast,ss_low_passives,slow_cold,fast_hot,ff_high_passives,tt_1v14_high_passives,ff_1v14_high_passives --samples 0``
   * - X14
     - ``signoff sim signoff/sipm_tia.toml pulse --corner slow --samples 20 --at cdet=1p --at cload=1p``
   * - R2
     - ``signoff sim signoff/sipm_tia.toml pulse_dc10 --corner ss_low_passives --samples 20``
   * - M4
     - ``signoff sim signoff/sipm_tia.toml ac --corner slow --samples 20 --at cdet=1p --at cload=1p``
   * - M5
     - ``signoff sim signoff/sipm_tia.toml loop_sipm --corner slow --samples 20 --at rs=10k --at cg=0.02p --at cload=1p``

Figures
-------

.. list-table:: Extracted amplifier at the crossings (run X13)
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - ss_low_passives
     - ff_high_passives
     - tt_1v14_high_passives
     - ff_1v14_high_passives
   * - transimpedance (kOhm)
     - 4.25 to 5.75
     - 5.484
     - 4.593
     - 4.594
     - 5.486
     - 5.529
     - 5.483
   * - bandwidth (MHz)
     - 200 or more
     - 240
     - 245
     - 279
     - 231
     - 222
     - 217
   * - noise at 10 MHz (pA/rtHz)
     - 5 or less
     - 1.87
     - 2.55
     - 2.53
     - 1.89
     - 2.11
     - 1.89
   * - supply current (mA)
     - 3 or less
     - 1.05
     - 2.44
     - 2.25
     - 1.28
     - 1.46
     - 1.18
   * - linear range (V)
     - 0.4 or more
     - 0.505
     - 0.589
     - 0.472
     - 0.719
     - 0.572
     - 0.615
   * - linear range with 5 uA of dark current (V)
     - 0.4 or more (own figure)
     - 0.477
     - 0.567
     - 0.451
     - 0.690
     - 0.543
     - 0.586
   * - linear range with 10 uA of dark current (V)
     - 0.4 or more (own row at ss_low_passives)
     - 0.450
     - 0.543
     - 0.426
     - 0.662
     - 0.514
     - 0.560
   * - overshoot (%)
     - 10 or less
     - 7.4
     - 4.0
     - 6.7
     - 6.9
     - 4.0
     - 7.1
   * - phase margin with the SiPM family, least (deg)
     - 45 or more
     - 48.7
     - 57.9
     - 50.4
     - 54.7
     - 54.2
     - 54.9
   * - ringing after 30 fC through the SiPM, largest (%)
     - 1 or less (own row)
     - 0.80
     - 0.67
     - 0.64
     - 0.79
     - 0.84
     - 0.84
   * - phase margin (deg, stretch)
     - 60 or more
     - 61.3
     - 66.1
     - 62.2
     - 64.6
     - 64.8
     - 64.6
   * - supply rejection at 1 MHz (dB, stretch)
     - 40 or more
     - 5.6
     - 5.1
     - 4.6
     - 6.1
     - 5.8
     - 6.1

The overshoot is the worst edge of the step bench (steps of 2 to 90 uA and their returns): the return from 40 uA at slow_cold, the 40 uA step at fast_hot, the 60 uA step at ss_low_passives, the 90 uA step at ff_high_passives and ff_1v14_high_passives, and the return from 60 uA at tt_1v14_high_passives. The least SiPM margin is always the member with 10 kOhm and 0.02 pF, and so is the largest ringing figure, which is the cells' own recovery through the quench resistance. With 1 and 3 kOhm the ringing figure stays under 0.02 % at every crossing.

Every crossing holds every binding row and the project's own rows. The least margins are the SiPM phase margin at slow_cold (48.7 degrees against 45), the ringing at the two low-supply crossings with high passives (0.84 % against 1 %), the bandwidth at ff_1v14_high_passives (217 MHz against 200 MHz) and the range with 10 uA of dark current at ss_low_passives (0.426 V against 0.4 V). The range with 10 uA stays above 0.4 V at every corner and crossing, and ss_low_passives is kept as a corner of the sign-off with its own row, ``linear_range_dc10_low_passives``, because it was the one crossing where that range had missed.

Mismatch at the slow corner and at ss_low_passives
--------------------------------------------------

The sign-off samples mismatch only at tt, so the rows that the specification samples are also run over 20 mismatch samples at slow, the corner with the least bandwidth and SiPM margin of the three, and the range with 10 uA of dark current over 20 samples at ss_low_passives, where its own row is judged. The seeds are the sign-off's own fixed seeds.

.. list-table:: Extracted amplifier over 20 mismatch samples
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Greatest
     - Mean
     - Standard deviation
     - Without mismatch
     - Run
   * - bandwidth at slow (MHz)
     - 200 or more
     - 223.5
     - 256.0
     - 238.4
     - 9.05
     - 239.7
     - M4
   * - transimpedance at slow (kOhm)
     - 4.25 to 5.75
     - 5.575
     - 5.612
     - 5.596
     - 0.010
     - 5.585
     - M4
   * - phase margin at slow with 10 kOhm and 0.02 pF (deg)
     - 45 or more
     - 50.8
     - 52.7
     - 52.0
     - 0.47
     - 51.9
     - M5
   * - linear range at slow (V)
     - 0.4 or more
     - 0.504
     - 0.520
     - 0.512
     - 0.0052
     - 0.512
     - X14
   * - linear range with 10 uA of dark current at ss_low_passives (V)
     - 0.4 or more (own row)
     - 0.417
     - 0.436
     - 0.426
     - 0.0063
     - 0.426
     - R2

The standard deviations are those of the 20 samples. The bandwidth's mean less three standard deviations is 211.3 MHz, and the range with 10 uA at ss_low_passives less three standard deviations is 0.407 V. The bandwidth spreads more than on 1b558e3 (standard deviation 5.37 MHz, run M2 on that design, mean 227.3 MHz), while the flat deck's spread at slow fell from 6.36 to 5.71 MHz (runs S2 and S3 in ``sipm_tia_design.rst``). The cause of the larger spread after extraction was not traced. The incremental range of run X14 is 0.481 to 0.495 V, and the worst sample of the range there and in run R2 is sample 1. The loop crosses unity at 156.3 to 171.0 MHz in run M5.

The design of 0e551e7, before the cascode current fell to 2 I0, overshot 12.1 % at ss_low_passives on the return from the 90 uA step, with 8.2, 4.1 and 5.1 % at the other crossings (the step bench on that design, with the 30 ns last plateau of the bench at that time). ``sipm_tia_design.rst`` lists what was tried.
