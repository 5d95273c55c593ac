* hand-written stand-in for an extracted pair: equal mirrored couplings
.subckt pair ga gb da db s b
X0 da ga s b sg13_lv_pmos w=2u l=0.3u
X1 db gb s b sg13_lv_pmos w=2u l=0.3u
Cw0 b ga 2.0e-15
Cw1 b gb 2.0e-15
Cw2 da ga 2.0f
Cw3 db gb 2.0f
Cw4 db ga 0.5e-15
Cw5 da gb 0.5e-15
Cw6 da db 6e-15
Cw7 ga gb 4.5e-15
Cw8 da s 1.5e-15
Cw9 db s 1.5e-15
.ends
