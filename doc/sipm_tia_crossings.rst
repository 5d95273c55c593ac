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

Every run below is on the layout and sizes of 32ecdcf and 06a7602 with the benches of 9626b80, with 1 pF at IN and at OUT, and extracts the layout afresh.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - X1
     - ``signoff sim signoff/sipm_tia_crossings.toml ac noise psrr loop --corner slow_cold,fast_hot,ss_low_passives,ff_high_passives --samples 0 --at cdet=1p --at cload=1p``
   * - X2
     - the same for ``step``
   * - X3
     - the same for ``pulse``
   * - X4
     - ``signoff sim signoff/sipm_tia.toml pulse --corner slow --samples 20 --at cdet=1p --at cload=1p``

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
     - 5.490
     - 4.598
     - 4.598
     - 5.492
     - X1
   * - bandwidth (MHz)
     - 200 or more
     - 270
     - 308
     - 329
     - 256
     - X1
   * - noise at 10 MHz (pA/rtHz)
     - 5 or less
     - 1.85
     - 2.55
     - 2.54
     - 1.86
     - X1
   * - supply current (mA)
     - 3 or less
     - 1.11
     - 2.55
     - 2.30
     - 1.40
     - X1
   * - linear range (V)
     - 0.4 or more
     - 0.477
     - 0.545
     - 0.434
     - 0.682
     - X3
   * - overshoot (%)
     - 10 or less
     - 4.9
     - 2.4
     - 8.3
     - 5.3
     - X2
   * - phase margin (deg, stretch)
     - 60 or more
     - 66.4
     - 67.4
     - 64.8
     - 69.1
     - X1
   * - supply rejection at 1 MHz (dB, stretch)
     - 40 or more
     - 5.9
     - 5.4
     - 5.0
     - 6.4
     - X1

At the slow corner, over 20 mismatch samples (run X4), the range is 0.460 to 0.485 V (standard deviation 8.8 mV) against 0.473 V without mismatch, and the incremental figure 0.426 to 0.460 V. The worst sample is sample 6. The sign-off itself samples only at tt, where the range is 0.559 to 0.587 V.

Every crossing holds every binding row. The least margins are the overshoot at ss_low_passives (8.3 % against 10 %, on the return from the 90 uA step) and the range at ss_low_passives (0.434 V against 0.4 V), which is also the least on the flat deck (0.470 V secant). No crossing is kept as an extra corner, because none misses a row.
