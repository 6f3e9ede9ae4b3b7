* tt_rwcs_mismatch mismatch corner with wcs passives, seeded by DILRELAX_SEED
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.temp 27
.param vdd=1.2 vref=0.6
