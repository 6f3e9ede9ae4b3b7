* ss_bcs_cold crossing: slow transistors with bcs passives, cold, low supply
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=1.08 vref=0.6
