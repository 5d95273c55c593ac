# test sizing file: the sizes of candidate B with made-up predictions at tt

[sizes.bias_diode]
w = 4
l = 2
fingers = 2
units = 1

[sizes.bias_wide]
w = 4
l = 2
fingers = 2
units = 8

[sizes.bias_mirror]
w = 4
l = 1
fingers = 2
units = 2

[sizes.bias_pdiode]
w = 4
l = 1
fingers = 2
units = 2

[sizes.start_pull]
w = 0.3
l = 10
fingers = 1
units = 1

[sizes.start_sense]
w = 1
l = 0.5
fingers = 1
units = 1

[sizes.start_kick]
w = 1
l = 0.5
fingers = 1
units = 1

[sizes.line_nsource]
w = 4
l = 1
fingers = 2
units = 2

[sizes.line_ndiode]
w = 4
l = 2
fingers = 2
units = 1

[sizes.line_psink]
w = 4
l = 2
fingers = 2
units = 1

[sizes.line_pdiode]
w = 4
l = 1
fingers = 2
units = 2

[sizes.line_osink]
w = 4
l = 2
fingers = 2
units = 1

[sizes.line_odiode]
w = 4
l = 1
fingers = 2
units = 2

[sizes.casc_sink]
w = 4
l = 2
fingers = 2
units = 1

[sizes.casc_diode]
w = 4
l = 1
fingers = 1
units = 1

[sizes.decap_p]
w = 10
l = 10
fingers = 1
units = 1

[sizes.decap_c]
w = 10
l = 10
fingers = 1
units = 1

[sizes.decap_o]
w = 10
l = 10
fingers = 1
units = 1

[sizes.ref_sink]
w = 4
l = 2
fingers = 2
units = 1

[sizes.decap_r]
w = 10
l = 10
fingers = 1
units = 6

[sizes.decap_in]
w = 4.4
l = 2
fingers = 2
units = 4

[sizes.tail]
w = 4
l = 2
fingers = 2
units = 20

[sizes.pair_a]
w = 5
l = 0.13
fingers = 2
units = 12

[sizes.pair_b]
w = 5
l = 0.13
fingers = 2
units = 12

[sizes.fold_a]
w = 4
l = 1
fingers = 2
units = 25

[sizes.fold_b]
w = 4
l = 1
fingers = 2
units = 25

[sizes.casc_a]
w = 5
l = 0.3
fingers = 2
units = 8

[sizes.casc_b]
w = 5
l = 0.3
fingers = 2
units = 8

[sizes.load_a]
w = 2
l = 1
fingers = 2
units = 2

[sizes.load_b]
w = 2
l = 1
fingers = 2
units = 2

[sizes.driver]
w = 3.25
l = 0.13
fingers = 2
units = 7

[sizes.gain_load]
w = 4
l = 1
fingers = 2
units = 20

[sizes.follower]
w = 5
l = 0.13
fingers = 2
units = 64

[sizes.pull_up]
w = 4
l = 1
fingers = 2
units = 36

[sizes.rb]
w = 1
l = 18.5
units = 1

[sizes.rref]
w = 1
l = 11.5
units = 1

[sizes.rflt]
w = 0.5
l = 50
units = 1

[sizes.rz]
w = 1
l = 10
units = 1

[sizes.cc]
w = 13.5
l = 13.5
units = 16

[sizes.rf]
w = 1
l = 19.19
units = 2
series = 2

[sizes.cf]
w = 2.83
l = 2.83
units = 1

[prediction.tt]
loop_gain_dc = 1550
zt_kohm = 5
bw_mhz = 250
pm_deg = 70
q = 0.62
overshoot_small_pct = 2
overshoot_full_pct = 4
in_pa = 2.1
idd_ma = 1.9
range_v = 0.55
pullup_ua = 500
pullup_region = "triode"
vq_v = 1.06
psrr_db = 2.5
