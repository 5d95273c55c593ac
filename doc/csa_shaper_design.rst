csa_shaper sizing study
=======================

``csa_shaper`` measures the charge of a detector pulse. A charge-sensitive amplifier (CSA) collects the detector charge on its feedback capacitor Cf at a virtual ground, a pole-zero network and a CR-RC shaper turn its step into a pulse of about 100 ns peaking time, and the shaper output OUT rises by the signal. Rf across Cf resets the CSA and carries the detector leakage current, which the later ``leakage_dsm`` block will digitise. This document records attempt 1 of the sizing: the structure, the sizes, the budgets as found at transistor level, and the rows that attempt 1 leaves short. The block has no schematic, benches or layout yet.

The sizes are in ``huiprimitives/design/csa_sizes.py``. ``python -m huiprimitives.design.csa_shaper`` (the sizing model) writes them with its predictions to ``design/csa_shaper.toml``, and ``python -m huiprimitives.design.csa_check`` runs the flat deck of kit devices (``design/csa_shaper_flat.spice``) at the three corners and the four crossings and writes ``design/csa_shaper_check.csv``. The transistor-level figures below are those of run F2 of the check, described under Runs.

Structure
---------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Stage
     - Form
     - Roles
   * - charge amplifier
     - Folded cascode with an NMOS input pair (IN and VREF) and a common-source NMOS output stage with a PMOS current-source load, Miller-compensated with Rz and Cc from its output ``csa`` to the first-stage output. Rf (1.30 MOhm) parallel Cf (0.61 pF) from ``csa`` to IN.
     - tail, pair, fold, casc, load, driver, driver_load, rz, cc, rf, cf
   * - pole-zero network
     - C1 (12.7 pF) with Rpz (58.5 kOhm) across it, from ``csa`` to ``sx``
     - c1, rpz
   * - shaper
     - Rd (7.29 kOhm) from ``sx`` into the virtual ground ``sg`` of a two-stage amplifier with a PMOS input pair, NMOS mirror load and common-source NMOS output, Miller-compensated with Rz2 and Cc2 and loaded by C_out (1.97 pF). Feedback R2 (16.3 kOhm) parallel C2 (5.0 pF) from OUT to ``sg``.
     - s_tail, s_pair, s_load, s_driver, s_driver_load, rz2, cc2, c_out, rd, r2, c2
   * - references
     - VREF is 14/18 of VDD from an rppd divider, filtered by 0.5 MOhm and a 5.3 pF NMOS gate capacitor. VG is one third of VDD from a second divider with a 16 pF PMOS gate capacitor.
     - rdiv, rflt_r, decap_r, rg, decap_g
   * - bias
     - The beta multiplier of ``sipm_tia`` on rb with its start-up path, at the NMOS unit of 2 x 2.0 / 1.0 um that ``sipm_tia`` used before its bias chain grew to 2 x 4.0 / 2.0 um, and four gate lines (n, p, cascode and o). Every branch current is a whole multiple of the bias current.
     - bias, start, line, casc_sink, casc_diode, decap_p, decap_c, decap_o, rflt_o

Values are at tt, from the model's rppd and cmim formulas as run M1 uses them. The reference for the charge amplifier is the charge-sensitive preamplifier of the dissertation TFT-Based Active Pixel Sensors for Large Area Thermal Neutron Detection (3.2 Charge Sensitive Preamplifier). There a JFET-input amplifier built from discrete parts collects the charge on 0.2 pF and resets through the gate junction of a forward-biased JFET. Here the input is the NMOS pair of a folded cascode, because a common-source input would hold IN at one gate-source voltage and leave the output no room to fall (review case C1). The reset is an rppd resistor, so no forward-biased or ideal element is needed, and the leakage current flows in it. Cf is 0.61 pF instead of 0.2 pF, because the CSA output can fall by only about 0.5 V within 1.14 V, and 300 fC on 0.61 pF is 0.49 V. The dissertation's amplifier ends at the CSA, while the specification asks for a shaped pulse, so the CR-RC stage follows.

DC levels
~~~~~~~~~

IN sits at VREF, so the CSA output rests at VREF less the leakage drop across Rf and falls by Q/Cf. The shaper's DC path runs from ``csa`` through Rpz and Rd to ``sg`` and on through R2 to OUT, so OUT rests at VG (1 + k) minus k times the CSA output, where k = R2 / (Rpz + Rd) = 0.25. With VG at one third of VDD, OUT rests at 0.25 to 0.30 V and rises to about 0.75 V at 300 fC (run F2), which leaves the output stage's PMOS load more than 0.2 V at slow. The leakage raises OUT by k times its drop in Rf (about 32 mV at 100 nA). The shaper's input pair is PMOS because its gates sit at VG, near 0.4 V.

In the flat deck the CSA rests 22 mV below the divider's VREF at tt (0.911 against 0.933 V, run F2). The difference is the gate current of decap_r through the 0.5 MOhm filter, about 40 nA at tt and 170 nA at fast_hot by the kit's model, which lowers VREF by 20 mV at tt and 68 mV at fast_hot. The model carries it, and its shot noise is most of decap_r's share of the ENC.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - Sizes
   * - F1
     - ``python -m huiprimitives.design.csa_check --jobs 3`` with the sizes alone (no predictions), seven corners and crossings, 20 mismatch samples at slow, 766 s
     - ``csa_sizes.py`` of f6d414f
   * - F2
     - ``python -m huiprimitives.design.csa_check --jobs 6`` with the model's predictions, the run behind ``design/csa_shaper_check.csv`` (368 s)
     - ``design/csa_shaper.toml`` of c251e9e
   * - M1
     - ``python -m huiprimitives.design.csa_shaper``, the run behind ``design/csa_shaper.toml`` (13 s)
     - ``csa_sizes.py`` of f6d414f, model of 13841ae

Every simulated figure of F2 equals that of F1 to the digits of the table. The designs before attempt 1 were explored with decks of the same generator that are not kept, and the findings that shaped attempt 1 are given below with the figures those decks gave.

Figures at every corner
-----------------------

Simulated figures of run F2, with the model's prediction (run M1) in parentheses. Leak is 0 unless the line says otherwise. The SiPM member with the least margin is 10k/0.02p at every corner and crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 10 11 11

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot
     - ss_low_passives
     - ff_high_passives
   * - charge gain, 20 fC (mV/fC)
     - 1.405 (1.404)
     - 1.273 (1.27)
     - 1.567 (1.569)
     - 1.277 (1.275)
     - 1.559 (1.56)
     - 1.558 (1.559)
     - 1.279 (1.278)
   * - charge gain with 100 nA
     - 1.405 (1.405)
     - 1.273 (1.271)
     - 1.567 (1.57)
     - 1.277 (1.275)
     - 1.56 (1.561)
     - 1.56 (1.561)
     - 1.279 (1.278)
   * - peaking time (ns)
     - 98.34 (97.8)
     - 119.8 (119.6)
     - 79.34 (78.77)
     - 117.1 (117.3)
     - 81.79 (81.2)
     - 82.84 (82.54)
     - 115.2 (114.8)
   * - ENC (e-)
     - 585.1 (571.5)
     - 670.6 (654.2)
     - 493.8 (484.6)
     - 529.2 (527.8)
     - 633.5 (615.3)
     - 629.4 (621.8)
     - 534.7 (526.9)
   * - ENC with 100 nA (e-)
     - 585.2 (571.8)
     - 670.7 (654.6)
     - 493.9 (484.8)
     - 529.5 (528.2)
     - 633.6 (615.6)
     - 629.6 (622.2)
     - 534.8 (527.2)
   * - ENC and shot noise at 100 nA (e-)
     - 664.9 (653.1)
     - 755.9 (741.8)
     - 569.4 (561.4)
     - 631.9 (630.9)
     - 695.4 (679)
     - 691.9 (685.2)
     - 636 (629.6)
   * - linear range, 100 nA (fC)
     - 465.7 (449.7)
     - 491.1 (476.4)
     - 453.9 (350.3)
     - 326.2 (343.7)
     - 382.5 (365.6)
     - 405.8 (376.1)
     - 506.9 (411.8)
   * - residual after 300 fC (%)
     - -0.1579 (-0.1558)
     - -0.09281 (-0.08377)
     - -0.1755 (-0.1793)
     - -0.09631 (-0.09178)
     - -0.1797 (-0.1816)
     - -0.1869 (-0.1886)
     - -0.08565 (-0.0803)
   * - CSA decay (ns)
     - 730.2 (730.3)
     - 898.9 (900)
     - 581.3 (580.6)
     - 880.1 (881)
     - 593.7 (593.1)
     - 593.4 (592.7)
     - 880.5 (881.4)
   * - supply current (mA)
     - 0.9271 (0.9284)
     - 0.9145 (0.9099)
     - 0.9166 (0.9166)
     - 0.5802 (0.5805)
     - 1.3 (1.303)
     - 1.174 (1.166)
     - 0.7156 (0.7155)
   * - phase margin, 1 pF (deg)
     - 77.48 (77.07)
     - 78.91 (78.49)
     - 75.48 (75.13)
     - 76 (77.15)
     - 77.73 (78.02)
     - 76.68 (76.26)
     - 77.65 (77.98)
   * - phase margin, SiPM family (deg)
     - 74.95 (74.84)
     - 78.75 (78.5)
     - 70.37 (70.76)
     - 73.39 (76.16)
     - 75.13 (76.01)
     - 74.33 (74.87)
     - 74.99 (76.1)

Over the 20 mismatch samples at slow, with 100 nA, the linear range is 481.4 fC at the worst (seed 3) and 500.4 fC at the best.

Against the rows of the specification, at the three corners and with both leakages:

.. list-table::
   :header-rows: 1
   :widths: 24 16 28 32

   * - Row
     - Limit
     - Worst of tt, slow and fast (run F2)
     - Margin
   * - charge_gain
     - 1.19 to 1.61 mV/fC
     - 1.273 (slow), 1.567 (fast)
     - 7.0 % over the floor, 2.7 % under the ceiling
   * - peaking_time
     - 80 to 120 ns
     - 79.3 (fast), 119.8 (slow)
     - 0.9 % short at fast, 0.2 % under the ceiling at slow
   * - enc
     - 600 e-
     - 670.7 (slow), 585.2 (tt)
     - 11.8 % over at slow, 2.5 % under at tt
   * - linear_range
     - 300 fC
     - 453.9 (fast), 481.4 (worst sample at slow)
     - 51 % (326.2 fC at the slow_cold crossing, 8.7 %)
   * - baseline_residual
     - 1 %
     - -0.18 % (fast)
     - 0.82 points
   * - supply_current
     - 1 mA
     - 0.927 (tt)
     - 7.3 % (1.30 mA at the fast_hot crossing)
   * - sipm_phase_margin
     - 45 deg
     - 70.4 (fast)
     - 25 degrees
   * - enc_low (stretch)
     - 300 e-
     - 670.7 (slow)
     - not met
   * - area (stretch)
     - 10000 um2
     - no layout yet
     - the arrays alone are 57947 um2 as the library draws them (run M1)

The model agrees with the flat deck within 1 % on charge gain, peaking time and supply current, within 3 % on ENC and the CSA decay, and within 3 degrees on the margins. Its ENC is 0.2 to 2.9 % low because the channel noise of the MOS capacitors is left out and the fold sources and the shaper's devices each come out 3 to 10 % low. The linear range is its weakest figure: the model ends the range at the first of three limits (the CSA output at ground, OUT at its load's saturation edge, and the shaper's output device cut off at the pulse's initial slope), and the last is pessimistic at fast and ff_high_passives (350 and 412 fC against 454 and 507 fC), where the output device is cut off for 7 to 10 ns with under 1 % of gain lost. At slow_cold the same limit gives 344 fC, inside the bracket of the flat deck's staircase, whose gain holds to 325 fC and jumps by 22 % at 350 fC. The model also found two things in the circuit that unit ratios hide. The fold sources run at 0.28 V against a saturation voltage near 0.4 V and carry 9 to 13 % less than four units, so the cascodes carry about 14 uA instead of I0. And VREF sits below its divider's value by the gate current of decap_r through rflt_r.

The array areas (run M1) are 21777 um2 for C1, 9935 um2 for C2, 8053 um2 for Cc2, 5632 um2 for C_out, 2315 um2 each for Cf and Cc, 2606 um2 for Rf and 57947 um2 for every array together, dummies and rings included. The cmim units of 10 um with a ring of dummies make C_out, Cf and Cc four to six times their capacitor area.

Budgets as found
----------------

Supply current
~~~~~~~~~~~~~~

The bias current I0 is 31.6 uA at tt. By the model (run M1) the CSA takes 327 uA (the fold sources 2 x 115 uA, which carry the 204 uA tail and 14 uA in each cascode, and the output stage 97 uA), the shaper amplifier 430 uA (225 uA tail, 205 uA output stage), and the bias core, its lines and the two dividers 171 uA. The flat deck draws 0.927 mA at tt, 0.915 mA at slow and 0.917 mA at fast (run F2). The plan's split was 0.3 to 0.4 mA for the CSA and 0.2 to 0.3 mA for the shaper amplifier. The shaper amplifier needs more because of its slew (below). The bias cell's current follows temperature and the resistor corner, so the crossings fast_hot and ss_low_passives draw 1.30 and 1.17 mA, over the 1 mA of the row, while slow_cold draws 0.58 mA. The row is judged at the three corners of the specification, and the crossings are reported here.

Noise
~~~~~

ENC is the rms output noise from 100 Hz to 10 GHz over the charge gain per electron, with the leakage source noiseless. The flat deck's noise listing gives each device's share, grouped here in quadrature (e- rms, leak 0, run F2):

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Group
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot
     - ss_low_passives
     - ff_high_passives
   * - Rf
     - 215
     - 243
     - 182
     - 196
     - 226
     - 226
     - 196
   * - Rd
     - 130
     - 149
     - 109
     - 121
     - 134
     - 133
     - 122
   * - R2
     - 122
     - 140
     - 102
     - 113
     - 126
     - 126
     - 113
   * - Rpz
     - 42
     - 48
     - 35
     - 39
     - 44
     - 44
     - 39
   * - CSA input pair
     - 155
     - 174
     - 134
     - 135
     - 176
     - 181
     - 127
   * - CSA fold, cascodes, loads and output stage
     - 186
     - 218
     - 150
     - 156
     - 220
     - 220
     - 147
   * - shaper amplifier with Rz2, Cc2 and C_out
     - 396
     - 455
     - 332
     - 370
     - 406
     - 408
     - 370
   * - references (dividers, filter, gate capacitors)
     - 166
     - 194
     - 146
     - 151
     - 183
     - 161
     - 179
   * - bias core and gate lines
     - 138
     - 151
     - 122
     - 98
     - 189
     - 188
     - 106
   * - block
     - 585
     - 671
     - 494
     - 529
     - 634
     - 629
     - 535
   * - leakage shot noise at 100 nA
     - 316
     - 349
     - 283
     - 345
     - 287
     - 287
     - 344
   * - block and shot noise at 100 nA
     - 665
     - 756
     - 569
     - 632
     - 695
     - 692
     - 636

The shaper amplifier is the largest term. Its noise gain falls to about 1.3 only above the shaping band, and it is integrated up to the amplifier's closed-loop bandwidth. The Miller output stage adds its own noise up to its output pole, a term that falls with the capacitance at OUT and not with the amplifier's current. C_out (1.97 pF of cmim) lowers that pole. A MOS gate capacitor there in its place added the thermal noise of its channel up to several GHz (131 e- at tt by itself in an exploratory deck), and the integral had not settled at 10 GHz. The shaper's impedance level is a third of the plan's (C1 12.7 pF, C2 5.0 pF), which cuts the Rd, R2 and Rpz terms, and the input pair is 16 units of 10 um by 1 um a side at 110 uA each. The references are limited by kT/C of their gate capacitors (the VG noise reaches OUT with the shaper's noise gain at every frequency, since OUT rests at VG times 1 + k), and the bias lines mainly through the n line (line_nsource and line_ndiode), which feeds the CSA's tail and the cascode gate line.

The ENC script was compared once with the CR-RC formula of the plan on an ideal amplifier (``tests/cases/enc/ideal_csa.spice``: C of 3 pF, en of 4.07 nV/rtHz from a 1 kOhm resistor, 1 MOhm parallel, tau of 100 ns). It gave 231.9 e- against 231.7 e- for the series noise, 244.5 against 244.2 for the parallel noise and 337.0 against 336.6 for both, within 0.11 %. Twice the noise power gives 41 % more, and the formula with en^2 C^2 tau in place of en^2 C^2 / tau misses by 38 % or more, so either fails the 5 % comparison of ``tests/test_enc.py``, and a band ending at 100 MHz is refused by the script.

Linear range
~~~~~~~~~~~~

The 1 % range with 100 nA of leakage is 326 fC at slow_cold and 382 to 507 fC elsewhere, and 481 fC in the worst of the 20 mismatch samples at slow (seed 3, run F2). The CSA output falls from VREF less 0.13 V of leakage drop (0.735 V at slow) by Q / Cf, so it reaches 0.29 V at 300 fC at slow, and at slow the range ends only at 491 fC, where the CSA output nears ground. At slow_cold the range ends at the shaper instead: OUT needs about 16 V/us at the start of a 300 fC pulse, and the PMOS load of the shaper's output stage must carry the current of C2, C_out, the load and R2 at that slope. That limit set the output stage at 190 uA.

Two large-signal effects set the compensation during exploration. With Cc of 2 pF the CSA's output took about 50 ns to fall by 0.4 V after 300 fC, because the Miller current through Cc adds to what the output device must sink, and the later peak cost 1.5 % of gain at 300 fC. Cc is now 0.61 pF, and the CSA keeps 70 degrees or more of phase margin. With the shaper's output stage at 142 uA and a MOS capacitor at OUT, the virtual ground ``sg`` fell by about 100 mV within 30 ns of a 300 fC pulse at fast, the shaper's pair switched fully, and the recovering output overshot, so the measured gain rose by 2 % at fast and 37 % at slow_cold at 300 fC.

Peaking time
~~~~~~~~~~~~

The two time constants (Rd parallel Rpz) C1 and R2 C2 are both 82 ns at tt (run M1), and the amplifiers add about 16 ns, so the peak comes 98.3 ns (run F2) after the start of the charge. rppd and cmim move together over the locked corners (R C is 0.80 of nominal at fast and 1.22 at slow), and the amplifiers' delay moves in the same direction, so the peaking time spans 79.3 ns at fast to 119.8 ns at slow, a ratio of 1.51 against the 1.50 that 80 to 120 ns allows. The row therefore misses by 0.7 ns at fast in attempt 1. Centring between the corners would leave both ends about 0.3 % short.

The plan's remedy is a shaping capacitor made partly or wholly of MOS gate capacitance, which moves against cmim. It was not used because no tie keeps a MOS gate in strong inversion over the shaper's swing. OUT runs from about 0.25 V to 0.8 V while ``sg`` stays near 0.4 V, so a gate capacitor between them sees at most about 0.4 V, below the threshold at the cold corners (0.45 to 0.55 V for the long devices in the device tables). An anti-series pair with its common gate at VDD sees 1.14 V less OUT at slow, which falls to 0.35 V at the top of the swing, and one with its common gate at ground sees OUT itself, which is below the threshold at rest. In both cases the capacitance would change by tens of percent within a pulse, against the 1 % of the range row. A time constant whose capacitor sits at a node that does not swing (the virtual ground, or the first-stage output of the shaper amplifier) is a further option that attempt 1 does not use.

Pole-zero cancellation
~~~~~~~~~~~~~~~~~~~~~~

The CSA's own decay is shorter than Rf Cf (730 against 787 ns at tt), because Rf's body capacitance to substrate, distributed along it, carries part of the feedback. The model gives the decay within 0.2 % at every corner with that capacitance in its node equations. Rpz C1 is 741.5 ns at tt, so Rpz C1 over the measured decay is 1.008 to 1.025 at every corner and crossing, and the largest distance from the baseline between 1 and 5 us after 300 fC is an undershoot of 0.09 to 0.19 % of the peak. The residual row judges both signs, and the check reports the sign. The decay on the extracted CSA will differ, so Rpz is to be centred again on it.

Choice of Rf
~~~~~~~~~~~~

Rf sets the leakage drop, the CSA's decay and the parallel noise 4kT/Rf. At 1.30 MOhm the leakage of 100 nA moves the CSA output by 0.13 V (0.14 V at slow), and 300 fC on 0.61 pF takes it down to 0.29 V at slow, so the CSA output stage keeps its headroom with the leakage that the specification allows. Its noise term is 215 e- at tt and 243 e- at slow (run F2). Since the term goes as one over the square root of Rf, at 1 MOhm it would be about 14 % higher and the drop 0.1 V, and doubling Rf would cut it by 29 % but the drop would be 0.26 V at 100 nA, past the CSA's swing. Rf is 26 rppd units of 0.5 by 98 um in series (1274 um2 of body) and its array is small next to C1 and C2, so area did not decide it.

Rows short at transistor level
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 52

   * - Row
     - Limit
     - Attempt 1 (run F2)
     - Cause
   * - enc
     - 600 e-
     - 671 e- at slow
     - The shaper amplifier (455 e- at slow) and the resistors' terms, which grow by 15 % at slow. The stretch row of 300 e- is far out of reach.
   * - peaking_time
     - 80 to 120 ns
     - 79.3 ns at fast
     - The rppd-cmim product and the amplifiers' delay spread by 1.51 from fast to slow.
   * - supply_current
     - 1 mA
     - 1.30 mA at fast_hot, 1.17 mA at ss_low_passives
     - The bias cell's spread. Both are crossings, outside the row's three corners.

Toward attempt 2
----------------

Exploratory runs of the flat deck at slow (noise integrated from 1 kHz to 1 GHz, decks not kept) measured what the cheaper levers give on the ENC of attempt 1. Three times the gate capacitance on VREF and twice on VG lowered it by 1.7 %, a further 2 pF of C_out by 3.5 %, and C_out of 6 pF with the shaper's output stage at 221 uA by 1.8 % more, 6.8 % in all for about 4800 um2 more of gate and cmim area and 32 uA. That would leave about 625 e- at slow, still over the row. A larger Cc2 lowers the shaper's noise band further, but at 5.8 pF the shaper slewed at 300 fC at fast and slow_cold. The remaining levers are a larger share of the signal gain in the CSA (a smaller Cf with VREF raised toward the output stage's headroom), which lowers every shaper term, and more current in the shaper's input pair, which the 1 mA row leaves little room for once the bias cell's spread is counted.
