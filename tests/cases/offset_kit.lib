* mismatch constants in the kit's format (test input)
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
NR1 1 bn 2 dt res_rppd L=l W=w
+nsmm_rsh='gauss(1, 1, 1)'
.model res_rppd r3_cmc
+rsh=260
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]
.ends rppd

.subckt rhigh 1 2 bn
NR1 1 bn 2 dt rmod_rhigh
.model rmod_rhigh r3_cmc
+rsh=1360
+smm_rsh=5
+smm_w=0.01
.ends rhigh
