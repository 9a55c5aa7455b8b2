* mismatch parameters, values differ from the kit on purpose
.param sg13g2_lv_nmos_delvto_mm  = 0.0050
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0030
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
