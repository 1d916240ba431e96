* newer sg13_hv mismatch parameters, set over the installed kit's
.param sg13g2_hv_pmos_delvto_mm = 0.008
.param sg13g2_hv_pmos_factuo_mm = 0.01
.param sg13g2_hv_nmos_delvto_mm = 0.009
.param sg13g2_hv_nmos_factuo_mm = 0.008
