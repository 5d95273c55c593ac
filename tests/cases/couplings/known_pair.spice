* hand-written pair of known couplings and no devices, for the step-charge bench
.subckt known_pair ga gb da db s b
C1 db ga 2f
C2 da gb 3f
C3 ga gb 4f
C4 da db 5f
C5 ga s 10f
C6 db b 10f
.ends known_pair
