# draft sizes of csa_shaper, as a test input of the check runner

[sizes.bias_diode]
w = 2.0
l = 1.0
fingers = 2
units = 1

[sizes.bias_wide]
w = 2.0
l = 1.0
fingers = 2
units = 8

[sizes.bias_mirror]
w = 4.0
l = 1.0
fingers = 2
units = 2

[sizes.bias_pdiode]
w = 4.0
l = 1.0
fingers = 2
units = 2

[sizes.start_pull]
w = 0.3
l = 10.0
fingers = 1
units = 1

[sizes.start_sense]
w = 1.0
l = 0.5
fingers = 1
units = 1

[sizes.start_kick]
w = 1.0
l = 0.5
fingers = 1
units = 1

[sizes.line_nsource]
w = 4.0
l = 1.0
fingers = 2
units = 2

[sizes.line_ndiode]
w = 2.0
l = 1.0
fingers = 2
units = 1

[sizes.line_psink]
w = 2.0
l = 1.0
fingers = 2
units = 2

[sizes.line_pdiode]
w = 4.0
l = 1.0
fingers = 2
units = 1

[sizes.line_osink]
w = 2.0
l = 1.0
fingers = 2
units = 1

[sizes.line_odiode]
w = 4.0
l = 1.0
fingers = 2
units = 2

[sizes.casc_sink]
w = 2.0
l = 1.0
fingers = 2
units = 1

[sizes.casc_diode]
w = 4.0
l = 1.0
fingers = 1
units = 1

[sizes.decap_p]
w = 10.0
l = 10.0
fingers = 1
units = 1

[sizes.decap_c]
w = 10.0
l = 10.0
fingers = 1
units = 1

[sizes.decap_o]
w = 10.0
l = 10.0
fingers = 1
units = 4

[sizes.decap_r]
w = 10.0
l = 10.0
fingers = 1
units = 6

[sizes.decap_g]
w = 10.0
l = 10.0
fingers = 1
units = 24

[sizes.tail]
w = 2.0
l = 1.0
fingers = 2
units = 6

[sizes.pair_a]
w = 5.0
l = 1.0
fingers = 2
units = 10

[sizes.pair_b]
w = 5.0
l = 1.0
fingers = 2
units = 10

[sizes.fold_a]
w = 4.0
l = 1.0
fingers = 2
units = 2

[sizes.fold_b]
w = 4.0
l = 1.0
fingers = 2
units = 2

[sizes.casc_a]
w = 5.0
l = 0.3
fingers = 2
units = 2

[sizes.casc_b]
w = 5.0
l = 0.3
fingers = 2
units = 2

[sizes.load_a]
w = 2.0
l = 1.0
fingers = 2
units = 1

[sizes.load_b]
w = 2.0
l = 1.0
fingers = 2
units = 1

[sizes.driver]
w = 5.0
l = 0.13
fingers = 2
units = 3

[sizes.driver_load]
w = 4.0
l = 1.0
fingers = 2
units = 6

[sizes.s_tail]
w = 4.0
l = 1.0
fingers = 2
units = 6

[sizes.s_pair_a]
w = 5.0
l = 1.0
fingers = 2
units = 9

[sizes.s_pair_b]
w = 5.0
l = 1.0
fingers = 2
units = 9

[sizes.s_load_a]
w = 2.0
l = 1.0
fingers = 2
units = 1

[sizes.s_load_b]
w = 2.0
l = 1.0
fingers = 2
units = 1

[sizes.s_driver]
w = 5.0
l = 0.13
fingers = 2
units = 2

[sizes.s_driver_load]
w = 4.0
l = 1.0
fingers = 2
units = 6

[sizes.rb]
w = 1.0
l = 18.5
units = 1

[sizes.rflt_o]
w = 0.5
l = 98.0
units = 1
series = 1

[sizes.rdiv_top]
w = 0.5
l = 50.0
units = 1
series = 6

[sizes.rdiv_bottom]
w = 0.5
l = 50.0
units = 1
series = 14

[sizes.rflt_r]
w = 0.5
l = 98.0
units = 1
series = 10

[sizes.rg_top]
w = 1.0
l = 56.0
units = 1

[sizes.rg_bottom]
w = 1.0
l = 30.0
units = 1

[sizes.rz]
w = 1.0
l = 3.0
units = 1

[sizes.cc]
w = 10.0
l = 10.0
units = 13

[sizes.rz2]
w = 1.0
l = 2.5
units = 1

[sizes.cc2]
w = 10.0
l = 10.0
units = 52

[sizes.c_out]
w = 10.0
l = 10.0
units = 13

[sizes.c1]
w = 20.0
l = 20.0
units = 14

[sizes.rpz]
w = 0.5
l = 87.4
units = 1
series = 2

[sizes.rd]
w = 0.5
l = 26.6
units = 1

[sizes.r2]
w = 0.5
l = 77.3
units = 1

[sizes.c2]
w = 20.0
l = 20.0
units = 4

[sizes.rf]
w = 0.5
l = 98.0
units = 1
series = 20

[sizes.cf]
w = 10.0
l = 10.0
units = 5
