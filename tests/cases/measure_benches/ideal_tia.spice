* ideal stand-ins for the amplifier's cells, with the values of ideal_loop in test_measure_benches.py
.subckt sipm_tia_core IN FB VDD VSS
g1 x VSS IN VSS 0.01
r1 x VSS 100k
c1 x VSS 3p
e1 drive VSS x VSS 1
ro drive FB 10
rsupply VDD VSS 1meg
.ends

.subckt sipm_tia_rf p n body
r1 p n 5k
.ends

.subckt sipm_tia_cf top bottom vss
c1 top bottom 0.3p
.ends

.subckt sipm_tia IN OUT VDD VSS
xcore IN OUT VDD VSS sipm_tia_core
xrf OUT IN VSS sipm_tia_rf
xcf IN OUT VSS sipm_tia_cf
.ends
