* tt_rwcs block-bench corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vref=0.6
