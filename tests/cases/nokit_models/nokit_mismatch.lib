* nokit mismatch parameters
.param nokit_lv_nmos_delvto_mm = 0.005
.param nokit_lv_nmos_factuo_mm = 0.01
.param nokit_lv_nmos_dw_mm     = 5e-9
.param nokit_lv_nmos_dl_mm     = 3e-9

.param nokit_lv_pmos_delvto_mm = 0.003
.param nokit_lv_pmos_factuo_mm = 0.004
.param nokit_lv_pmos_dw_mm     = 6e-9
.param nokit_lv_pmos_dl_mm     = 1e-9
