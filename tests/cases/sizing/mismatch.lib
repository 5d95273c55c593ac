* mismatch parameters for the sizing tests, in the kit's form

* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0.006
.param sg13g2_lv_nmos_dw_mm      = 4e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.002
.param sg13g2_lv_pmos_factuo_mm  = 0.003
