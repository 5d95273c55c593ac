Design review
=============

Two review rounds of the plan came before the sizing study. The first (R1 to R9) and the second round on the folded first stage (S1 to S4) are recorded in the plan's review document, Design review of the architecture, and so are the third round's T1, the amplifier's instability with a SiPM at its input, and C1 to C5 on the charge-sensitive amplifier and shaper. The project's own reading of the plan and the specification added P1 and P2. The compensation that answers T1 had one review of its own, made apart from the design with only the requirements, the plan and the proposed change (the proposal's flat-deck figures included). It used hand calculation, a small pole model fitted to the flat-deck figures and one-device runs of the kit's MOS capacitor, and gave U1 to U7. A later review of the signed amplifier found that its own checks judged cells it does not contain, that the model's dynamic figures still missed, and that a width of NaN escaped the parameter checks (V1 to V4). The table gives each case with its severity, what was done about it and the test or run that covers it. Where that test or run does not exist yet, the table says so.

The sizing study is ``python -m huiprimitives.design.sipm_tia`` (the hand model) and ``python -m huiprimitives.design.check`` (the transistor-level run of the flat deck). Their figures are in ``doc/sipm_tia_design.rst``. For csa_shaper the same pair is ``python -m huiprimitives.design.csa_shaper`` and ``python -m huiprimitives.design.csa_check``, with the figures and runs in ``doc/csa_shaper_design.rst``. csa_shaper has no schematic, benches or layout yet, so no sign-off run covers its cases.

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
     - Cf is part of the design, sized together with Rz and Cc against the small and the full-range step at every corner and crossing. It was 50 fF and is 12.5 fF since the compensation for a SiPM source (T1), which leaves at most 5.8 % on the flat deck's 0.4 V step.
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
     - The model is nodal and holds the nulling zero, the input pole, the gain-node pole, the follower pole, the Cf zero, the fold and mirror poles and the driver's gate-drain bridge. Its loop gain was 1.2 to 2.2 times the flat deck's at 10 kHz and its crossover 1.2 to 1.8 times higher, so Rz, Cc and Cf were settled on the transistor-level runs. The cause was the fold nodes' conductance and every device read at vdd/2 without body bias. After the repair (run D4) the loop gain agrees within 8 %, the crossover within 6 % and the phase margin within 0.7 degrees at every corner and crossing.
     - ``tests/test_loop.py`` (hand-worked two-pole loops and ngspice runs of ideal-element loops with a nulling zero) and the model-against-simulation table of ``doc/sipm_tia_design.rst``.
   * - S3
     - The supply current does not close with a real bias cell.
     - Blocks the supply current row at a corner or crossing.
     - The bias cell is a beta multiplier with an rppd resistor. The model puts its current at 20.4 to 45.3 uA over corners and crossings (run D4), so the supply current was set to 1.9 mA at tt, and the worst in the flat deck is 2.63 mA at fast_hot since the cascode current fell to 2 I0 (2.72 mA before).
     - The ac runs (supply current) at every corner and crossing.
   * - S4
     - The compensation capacitor takes most of the area row.
     - Degrades the area stretch row.
     - Cc is 4.41 pF in 16 units of 13.5 um, 8651 um2 as a cap_array, after extraction asked for more than the 2.67 pF of the sizing. The area row is missed by Cc alone.
     - The area stretch row in the sign-off: 78421 um2 for the whole amplifier.
   * - P1
     - A bisection of the pulse amplitude can report a range past the true end when the gain error exceeds 1 %, returns and grows again.
     - Blocks the linear range row.
     - The range is read from a fine upward sweep as the first point past 1 % of either sign.
     - ``tests/test_design_check.py`` (``test_expansion_before_compression_is_the_first_departure``) and ``tests/test_measure_benches.py`` for the pulse bench's staircase.
   * - P2
     - Neither candidate had a supply-rejection budget.
     - Degrades the supply rejection stretch row.
     - Budgeted for both candidates in ``doc/sipm_tia_design.rst``. In candidate B the output follows VREF, which follows VDD, so the rejection at 1 MHz is only what the VREF filter gives (3.3 to 4.5 dB in the model, 4.7 to 6.1 dB at transistor level, run D4 of ``doc/sipm_tia_design.rst``). Candidate A would reach about 41 to 52 dB by the model, allowing for its excess loop gain, but B was kept for its range and bandwidth, and the stretch row is left unmet.
     - The supply-rejection run of the transistor-level check (``psrr_db``) and the model's ``psrr_db`` and ``psrr_a_db``. The psrr bench in the sign-off (a stretch row, missed).
   * - T1
     - The signed amplifier oscillates with a SiPM at its input: with Rq/N of 3 kOhm the loop of 1d46c1a crosses at 864 MHz with -51 degrees, and a 0.3 fC kick grows into a sustained 566 MHz oscillation.
     - The block does not work on its detector.
     - The locked row ``sipm_phase_margin`` (45 degrees over the SiPM family at every corner) with the ``loop_sipm`` bench, and the compensation mended with an NMOS gate capacitor of 0.88 pF at IN, Cf of 12.5 fF and Rz of 2.6 kOhm, with 2 I0 in the cascodes and a driver of 7 units for the step bench at the crossings (``doc/sipm_tia_design.rst``). The extracted amplifier gives 53.6 to 75.3 degrees over the family at tt, slow and fast (``doc/sipm_tia.rst``).
     - ``loop_sipm`` and the project's ``sipm_pulse`` bench (row ``sipm_ringing``, 30 fC through the equivalent circuit) in the sign-off at every corner, the SiPM loop and transient runs of the transistor-level check at every corner and crossing, and ``loop_sipm`` on the extracted amplifier at the four crossings (``doc/sipm_tia_crossings.rst``). For csa_shaper, the CSA loop with the same family keeps 70.4 to 78.8 degrees at every corner and crossing on the flat deck (run F2 of ``doc/csa_shaper_design.rst``). Its ``loop_sipm`` bench does not exist yet.
   * - C1
     - A common-source CSA input holds IN at one gate-source voltage (0.35 V for NMOS, 0.65 V for PMOS at slow), which leaves the CSA output no room to fall by 0.4 V of signal and 0.1 V of leakage drop.
     - Blocks the linear range row.
     - The CSA is a folded cascode with an NMOS input pair whose second gate sits at VREF, 14/18 of VDD, with a common-source NMOS output stage. The CSA output rests at VREF less the leakage drop (0.735 V at slow with 100 nA) and falls to 0.29 V at 300 fC. The range is 326 fC at slow_cold and 382 to 507 fC at the other corners and crossings, and 481 fC in the worst of 20 mismatch samples at slow.
     - The range runs of the transistor-level check (run F2), at every corner and crossing with 100 nA and over 20 mismatch samples at slow. The sign-off's pulse bench does not exist yet.
   * - C2
     - The noise budget left out the shaper's feedback resistor and amplifier and scaled the resistor terms by 1.10 at slow instead of 1.15, so the plan's sizes give 598 e- at slow with ideal amplifiers.
     - Blocks the ENC row at slow.
     - Every term is found per corner by the model and per device by the flat deck's noise listing. The shaper's impedance is a third of the plan's, Rf is 1.30 MOhm (0.13 V of drop at 100 nA), the input pair counts per device, and the leakage shot noise is reported apart. Attempt 1 gives 585 e- at tt, 671 e- at slow and 494 e- at fast, so the row stays unmet at slow. The shaper amplifier gives 455 e- of it at slow, and the stretch row of 300 e- is out of reach.
     - The noise runs of the transistor-level check with the per-device listing (run F2), the model's table in ``design/csa_shaper.toml``, and the ENC script against the CR-RC formula on an ideal amplifier in ``tests/test_enc.py`` (within 0.11 %). The sign-off's noise bench does not exist yet.
   * - C3
     - A plain rppd-cmim time constant spans 0.80 to 1.22 of nominal over the locked corners, a ratio of 1.53 against the 1.50 that 80 to 120 ns allows.
     - Blocks the peaking-time row.
     - None in attempt 1. The plan's MOS-capacitor C2 cannot stay in strong inversion over the shaper's swing at 1.14 V (analysis in ``doc/csa_shaper_design.rst``), so every shaping capacitor is cmim. The peaking time is 79.3 ns at fast and 119.8 ns at slow, and the row misses by 0.7 ns at fast. A time constant on a node that does not swing is the option left.
     - The gain runs of the transistor-level check at every corner and crossing (run F2). The sign-off's gain bench does not exist yet.
   * - C4
     - The CI time of the second block did not add up.
     - Blocks CI before the third block.
     - Not settled yet. On the flat deck a range run with 13 charges takes 52 to 73 s, a pulse run 8 to 12 s and a gain run 4 to 6 s (run F2), so the sign-off's pulse bench must measure the range with far fewer pulses or a bisection. The extracted netlist, which will be slower, does not exist yet. The csa_shaper sign-off run in ``make`` takes about a second, since no bench runs.
     - The per-bench times of the transistor-level check. The per-bench times of the sign-off do not exist yet.
   * - C5
     - An undershoot row judges only one sign of pole-zero error, and the rppd's own capacitance shortens the CSA decay below Rf Cf.
     - Degrades the pile-up behaviour unseen.
     - The residual is the largest distance from the baseline of either sign, 1 to 5 us after 300 fC, reported with its sign, and Rpz C1 is centred on the CSA's decay measured on the flat deck (730 ns at tt, against 787 ns for Rf Cf). Rpz C1 over that decay is 1.008 to 1.025 and the residual an undershoot of 0.09 to 0.19 % at every corner and crossing. The decay of the extracted CSA does not exist yet, and Rpz is to be centred again on it.
     - ``tests/test_charge.py`` (tails of either sign) and the pulse runs of the transistor-level check (run F2). The ``drop_pole_zero`` fault stands in ``signoff/csa_shaper.toml`` and on the pending list until its patch and the pulse bench exist.
   * - U1
     - The input capacitor as first proposed, one gate of 6.5 x 10 um, has 350 to 550 Ohm of channel resistance in the kit's non-quasi-static model, which the quasi-static model of every bench leaves out. Only 0.53 to 0.64 pF remain at 500 MHz, and the review's model lost 7 to 10 % of bandwidth.
     - Degrades margin, and the bandwidth row may fail in silicon while every simulation passes.
     - The gate is drawn as four units of two 4.4 um fingers 2 um long (0.88 pF), for which the review's runs gave 45 to 60 Ohm.
     - The review's one-device runs of the kit's non-quasi-static model. No run of the project repeats them, and no bench uses that model.
   * - U2
     - Wiring resistance between the follower and the feedback network costs margin with a SiPM. In the review's model 170 Ohm costs the 10 kOhm member 11 degrees, which would leave about 48 degrees at the locked corners.
     - Degrades margin, and may block the row at a crossing.
     - None in the layout. The extracted amplifier (sign-off probe) gives 2.9 to 3.6 degrees less than the flat deck (choke probe) for the worst member at tt, slow and fast, and keeps 53.6 degrees at least, so Rf, Cf and Cc still hang on the output track as before. The flat deck's attempt with 50 to 200 Ohm in the output (``doc/sipm_tia_design.rst``) shows the size of the effect.
     - ``loop_sipm`` on the extracted amplifier in the sign-off and at the four crossings.
   * - U3
     - A lightly damped local pole pair near 700 MHz (Q near 3 in the review's model) shows at FB only as a loop gain of about 0.5 above the crossover for the worst member, 6 dB from a second unity crossing that the loop bench would refuse.
     - Degrades margin.
     - No gain-margin figure or row was added. The loop post script fails on more than one unity crossing, so a hump that reaches unity fails the row and cannot pass it, and the ``sipm_pulse`` transient would show a ringing local loop. On the flat deck of a candidate with the same Rz and 0.4 % more gate area, the largest loop gain above the crossover was 0.48 (exploratory runs, not kept).
     - ``loop_sipm`` and ``sipm_pulse`` in the sign-off. A gain-margin figure in the loop post script does not exist yet.
   * - U4
     - The ``sipm_ringing`` row's 1 % after 50 ns is nearly used up by the detector itself at 10 kOhm: the cells recover with 10.8 ns, and an ideal amplifier of 200 to 230 MHz leaves 0.94 to 1.00 %. A ring that dies within 50 ns is not seen.
     - Blocks the project's own row on a legal design.
     - The row is kept over the whole family as built, since it gates the sign-off on a transient with the equivalent circuit, where the loop bench cannot see an unstable core. The extracted amplifier leaves 0.46 to 0.85 % at 10 kOhm and under 0.015 % at 1 and 3 kOhm. Rings that die out early are judged by the margin row.
     - The ``sipm_pulse`` bench in the sign-off, and ``tests/test_ringing.py`` and ``tests/test_sipm_benches.py``, whose ideal stage gives about 0.6 % at 10 kOhm and 0.02 pF.
   * - U5
     - Large steps and their returns: at slow a 90 uA step drives the output past the range, the driver leaves saturation, and the return can overshoot. Recovery from a large charge with a SiPM at IN is not run.
     - Degrades margin.
     - The step bench reports both edges of every step size. With the first three changes of the compensation the return from 90 uA overshot 8.9 % at slow and 12.1 % at the ss_low_passives crossing, so the cascode current fell to 2 I0 and the driver grew to 7 units. The worst edges are now 5.1 % at tt and 8.1 % at fast (the 90 uA step) and 7.1 % at slow (its return), against 3.6, 6.3 and 5.4 % before the change. A SiPM charge of 300 fC or 1 pC was not run.
     - The step bench in the sign-off at tt, slow and fast and at the four crossings (``doc/sipm_tia_crossings.rst``).
   * - U6
     - The bandwidth margin at slow and at the cold and high-passive crossings is small, and coupling from OUT to IN adds to the 12.5 fF of Cf (1.6 to 2.4 MHz per fF in the review's model).
     - Degrades margin.
     - The input capacitor sits at the left end of the upper shelf, which shortens the fold nodes. The extracted amplifier has 4.3 fF of wiring capacitance from OUT to IN and 212.7 MHz at slow.
     - The ac bench in the sign-off and at the four crossings.
   * - U7
     - Loads above 1 pF: in the review's model 2 pF costs 2.6 degrees and 3 pF makes the loop gain cross unity twice. Detectors outside the family cost at most 3.5 degrees (Rq/N of 100 kOhm).
     - Note.
     - The datasheet gives 1 pF as the load for which the margin is shown. Larger loads were not run.
     - None. ``loop_sipm`` with 2 pF has not been run.
   * - V1
     - The sign-off's library listed eight first-cut cells that the amplifier does not place, so the pair's symmetry check, its step-charge comparison and the deleted-ring fault worked on a 2-finger PMOS pair, not on the 12-unit NMOS pair of the block.
     - Degrades the checks, which can pass on a product they never saw.
     - The library is taken from the block's parts (``huiprimitives/cells.py``), and ``make views`` fails when the ``[library]`` list of ``signoff/sipm_tia.toml`` names another set. Each of the 25 cells is signed off alone, and the lone ring cell went with its tool row.
     - ``tests/test_library_cells.py`` (drift of either kind, duplicates, a garbled or missing configuration), and the sign-off of cd23c86 (run L1, SIGNOFF PASS).
   * - V2
     - The symmetry of the amplifier's own input pair was never measured.
     - Could hide an offset or a slower side in the first stage.
     - ``make check-symmetry`` and the step-charge testbench run on ``sipm_tia_pair``. Every mirrored coupling agrees to the last digit reported (ratio 1.000), and the step charge agrees with the C lines within 1.1 %.
     - ``make check-symmetry`` in ``make`` (run L1), and the ``asymmetric_pair`` fault, which now plants its bug in the placed pair.
   * - V3
     - The sizing model's loop gain was 1.2 to 2.2 times the flat deck's and its range conservative by up to 103 mV, and the charge amplifier will reuse the model.
     - Degrades the next block's sizing.
     - Traced to the fold nodes' conductance and to devices read at vdd/2 without body bias, then to the Vgs interpolation of the bias diode and to the range taken at the driver's saturation edge. After the repair (run D4) the loop gain, crossover, bandwidth, range, supply current and noise agree within 8 %, the phase margin within 0.7 degrees and the overshoot of the 2 uA step within 0.9 percentage points at every corner and crossing. The overshoot of the 0.4 V step still misses (at most 2.0 % predicted against 2.6 to 8.2 %), a large-signal effect that the linear model cannot show.
     - ``tests/test_sizing.py`` and the predicted-against-simulated table of ``doc/sipm_tia_design.rst`` (run D4).
   * - V4
     - A width of NaN reached ``Mirror`` and ``CapArray`` as a bare ValueError, not as a ParameterError naming the parameter.
     - Note.
     - Every length parameter refuses NaN and infinity with a ParameterError that names it.
     - ``tests/test_bad_numbers.py``, every length parameter of every primitive with NaN and with infinity.
   * - W1
     - Range 0.381 V with 10 uA of dark current at ss_low_passives (issue 36).
     - Blocks a project row.
     - Follower of 64 units, Rref of 11.5 um: 0.426 V (run X13).
     - Row ``linear_range_dc10_low_passives`` at the sign-off's corner ss_low_passives.
