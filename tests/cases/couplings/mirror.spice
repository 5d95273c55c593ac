* hand-written stand-in for an extracted two-output mirror
.subckt mirror ref out1 out2 s b
X0 ref ref s b sg13_lv_nmos w=2u l=0.5u
X1 out1 ref s b sg13_lv_nmos w=2u l=0.5u
X2 out2 ref s b sg13_lv_nmos w=2u l=0.5u
Cw0 out1 ref 1.25e-15
Cw1 out2 ref 0.75e-15
Cw2 out1 out2 3.0e-15
Cw3 out1 s 0.5e-15
.ends
