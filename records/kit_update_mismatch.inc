* Newer sg13_hv mismatch parameters from the kit's change "Update LV- and HV-MOS mismatch
* parameter and model geometry dependency", set over the installed ones. ngspice takes the
* later .param, and this file comes after the kit's models. The change's new geometry
* dependency is not carried here, only its VT and mobility coefficients.
.param sg13g2_hv_pmos_delvto_mm = 0.008
.param sg13g2_hv_pmos_factuo_mm = 0.01
.param sg13g2_hv_nmos_delvto_mm = 0.009
.param sg13g2_hv_nmos_factuo_mm = 0.008
