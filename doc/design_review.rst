Design review
=============

Two review rounds of the plan came before the sizing study. The first (R1 to R9) and the second round on the folded first stage (S1 to S4) are recorded in the plan's review document, Design review of the architecture. The project's own reading of the plan and the specification added P1 and P2. The table gives each case with its severity, what was done about it and the test or run that covers it. Where that test or run does not exist yet, the table says so.

The sizing study is ``python -m huiprimitives.design.sipm_tia`` (the hand model) and ``python -m huiprimitives.design.check`` (the transistor-level run of the flat deck). Their figures are in ``doc/sipm_tia_design.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Overshoot above 10 % at high loop gain without Cf, made worse at the fast corner and by the follower pole.
     - Blocks the overshoot row.
     - Cf is part of the design (50 fF), sized together with Rz and Cc against the small and the full-range step at every corner and crossing.
     - The step bench (worst edge over steps and returns of 2 to 90 uA) at tt, slow and fast in the sign-off, and the step runs of the transistor-level check at every corner and crossing.
   * - R2
     - Output range at the slow corner near 0.32 V with the plain first stage.
     - Blocks the linear range row.
     - The first stage is folded, and the range ends where the gain-stage driver leaves saturation. The driver was widened until the range at slow passed 0.4 V with margin.
     - The DC sweep of input current (secant and incremental 1 % points) at every corner and crossing and over 20 mismatch samples at slow, and the pulse bench (one upward staircase of 2 uA steps) in the sign-off over 20 samples at tt.
   * - R3
     - The loop-gain probe cannot be placed inside a four-pin extracted cell.
     - Blocks the loop bench.
     - The flat deck keeps the core (``sipm_tia_flat_core``) and the feedback network (``sipm_tia_flat_feedback``) as separate subcircuits, and the loop is broken at the core's output, as the loop bench will break it at FB.
     - The loop bench (Tian's probe at FB) in the sign-off at tt, slow and fast, ``tests/test_measure_benches.py`` against an ideal loop of known margin, and the loop run of the transistor-level check.
   * - R4
     - Halving a 0.5 um Rf unit gives an illegal device.
     - Blocks the faults check.
     - Rf units are 1.0 um wide and 19.19 um long (19.2 um2), and ``resistor_array`` refuses a drawn width that differs from the requested one.
     - ``tests/test_resistor_array.py`` and the ``halve_rf_width`` fault, which the sign-off runs against the transimpedance row.
   * - R5
     - A guard-ring check that reads its expectation from the generator passes a deleted ring.
     - Blocks the faults check.
     - The own layout check finds gates, bodies and MIMs from the layers and takes only the ring net and dummy boxes from the metadata.
     - ``tests/test_layout_check.py`` and the ``drop_guard_ring`` fault, which the sign-off runs.
   * - R6
     - The transimpedance stack and Rf did not agree, and small Rf units shift the Monte Carlo mean.
     - Degrades margin.
     - Rf is centred between the corner extremes (5.0 kOhm at tt, 4.47 to 5.55 kOhm over corners and crossings in the transistor-level run), and its units are 19.2 um2.
     - The ac runs of the transistor-level check at every corner and crossing. The sign-off runs the transimpedance over 20 mismatch samples at tt.
   * - R7
     - The CI time budget did not count its runs.
     - Blocks CI if a pulse run passes about 2 minutes.
     - The pulse bench is one transient staircase, and every bench sets ``minutes``. On the extracted amplifier (``parasitics = "rc"``) a pulse run took 2 to 4 minutes, so the pulse and step decks use the KLU solver, which gave the same figures about 1.6 times faster. In ``make signoff`` on 6daecd9, before KLU, the spec group took 1100 s. In ``.ci/run`` on a clean clone at 9626b80 it took 741 s and the faults group 296 s, and ``make test`` with ``make`` 1566 s, while other simulations shared the machine.
     - The per-group times that ``.ci/run`` prints.
   * - R8
     - Project ngspice runs do not load the kit's OSDI models on a fresh machine.
     - Blocks CI.
     - Every project ngspice run writes the kit's ``.spiceinit`` into its run folder.
     - ``tests/test_spice.py``, which runs a deck from a temporary folder with an empty HOME.
   * - R9
     - The detector's DC current uses output range.
     - Degrades margin.
     - The datasheet (``doc/sipm_tia.rst``) states the allowed DC current and the range derating.
     - The ``pulse_dc5`` and ``pulse_dc10`` benches, stretch rows of the project's own in the sign-off.
   * - S1
     - The follower's pull-up has about 70 mV across it and runs in triode.
     - Blocks the linear range row at slow if not budgeted.
     - The output rests 98 to 181 mV below VDD over corners and crossings. The pull-up stays in triode at rest, and the model carries its current and region at every corner. The range was measured with it.
     - The ``pullup_ua`` and ``pullup_region`` entries of ``design/sipm_tia.toml`` and the range runs of the transistor-level check, mismatch included.
   * - S2
     - A three-pole loop model cannot describe the compensation network.
     - Blocks the bandwidth row if Cf is sized from it.
     - The model is nodal and holds the nulling zero, the input pole, the gain-node pole, the follower pole, the Cf zero, the fold and mirror poles and the driver's gate-drain bridge. Its loop gain is still 1.1 to 1.9 times the flat deck's at 10 kHz and its crossover 1.2 to 1.8 times higher, so Rz, Cc and Cf were settled on the transistor-level runs.
     - ``tests/test_loop.py`` (hand-worked two-pole loops and ngspice runs of ideal-element loops with a nulling zero) and the model-against-simulation table of ``doc/sipm_tia_design.rst``.
   * - S3
     - The supply current does not close with a real bias cell.
     - Blocks the supply current row at a corner or crossing.
     - The bias cell is a beta multiplier with an rppd resistor. The model puts its current at 19.5 to 49.5 uA over corners and crossings, so the supply current was set to 1.9 mA at tt, and the worst in the flat deck is 2.72 mA at fast_hot.
     - The ac runs (supply current) at every corner and crossing.
   * - S4
     - The compensation capacitor takes most of the area row.
     - Degrades the area stretch row.
     - Cc is 4.41 pF in 16 units of 13.5 um, 8651 um2 as a cap_array, after extraction asked for more than the 2.67 pF of the sizing. The area row is missed by Cc alone.
     - The area stretch row in the sign-off: 80462 um2 for the whole amplifier.
   * - P1
     - A bisection of the pulse amplitude can report a range past the true end when the gain error exceeds 1 %, returns and grows again.
     - Blocks the linear range row.
     - The range is read from a fine upward sweep as the first point past 1 % of either sign.
     - ``tests/test_design_check.py`` (``test_expansion_before_compression_is_the_first_departure``) and ``tests/test_measure_benches.py`` for the pulse bench's staircase.
   * - P2
     - Neither candidate had a supply-rejection budget.
     - Degrades the supply rejection stretch row.
     - Budgeted for both candidates in ``doc/sipm_tia_design.rst``. In candidate B the output follows VREF, which follows VDD, so the rejection at 1 MHz is only what the VREF filter gives (1.9 to 2.6 dB in the model, 4.7 to 6.2 dB at transistor level). Candidate A would reach about 41 to 52 dB by the model, allowing for its excess loop gain, but B was kept for its range and bandwidth, and the stretch row is left unmet.
     - The supply-rejection run of the transistor-level check (``psrr_db``) and the model's ``psrr_db`` and ``psrr_a_db``. The psrr bench in the sign-off (a stretch row, missed).
