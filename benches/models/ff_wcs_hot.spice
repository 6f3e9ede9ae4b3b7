* ff_wcs_hot crossing: fast transistors with wcs passives, hot, high supply
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.32 vref=0.6
