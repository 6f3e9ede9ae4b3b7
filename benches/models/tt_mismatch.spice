* tt_mismatch mismatch corner, seeded by DILRELAX_SEED
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.temp 27
.param vdd=1.2 vref=0.6
