* tt_rbcs_mismatch mismatch corner with bcs passives, seeded by DILRELAX_SEED
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.temp 27
.param vdd=1.2 vref=0.6
