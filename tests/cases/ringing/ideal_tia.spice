* an ideal transimpedance stage with the feedback of sipm_tia: in held at ground by a gain of 1e6
.subckt sipm_tia IN OUT VDD VSS
eamp OUT VSS VSS IN 1e6
rf IN OUT 5k
cf IN OUT 50f
.ends
