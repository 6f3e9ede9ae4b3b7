* dilrelaxclock top level
.subckt dilrelaxclock VDD VSS VREF EN RANGE TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1]
+ TRIM[0] CLK_OUT

xbias VDD VSS EN nbias pbias bias

xiref VDD VSS EN VREF nbias pbias vr ich it1 it2 it3 it4 drive iref

xcore VDD VSS EN RANGE nbias pbias vr ich it1 it2 it3 it4 drive
+ steerA steerD steerB senseA senseB resetA resetB chopA chopAN chopB chopBN
+ TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] sna snb vth tap rangeOn core

xcompA VDD VSS EN enB RANGE rangeOn pbias sna vth compA comp
xcompB VDD VSS EN enB RANGE rangeOn pbias snb vth compB comp

xlatch VDD VSS EN compA compB steerA steerD steerB senseA senseB resetA resetB
+ chopA chopAN chopB chopBN enB CLK_OUT latch

* estimated wire loads between blocks, 0.1 fF/um of Metal2
cwire_nbias nbias VSS 20f
cwire_pbias pbias VSS 20f
cwire_vr vr VSS 10f
cwire_ich ich VSS 8f
cwire_it1 it1 VSS 5f
cwire_it2 it2 VSS 5f
cwire_it3 it3 VSS 5f
cwire_it4 it4 VSS 5f
cwire_drive drive VSS 10f
cwire_sna sna VSS 4f
cwire_snb snb VSS 4f
cwire_vth vth VSS 10f
cwire_compA compA VSS 5f
cwire_compB compB VSS 5f
cwire_steerA steerA VSS 5f
cwire_steerD steerD VSS 5f
cwire_steerB steerB VSS 5f
cwire_senseA senseA VSS 5f
cwire_senseB senseB VSS 5f
cwire_resetA resetA VSS 5f
cwire_resetB resetB VSS 5f
cwire_chopA chopA VSS 5f
cwire_chopAN chopAN VSS 5f
cwire_chopB chopB VSS 5f
cwire_chopBN chopBN VSS 5f
cwire_enB enB VSS 5f
cwire_rangeOn rangeOn VSS 5f

.ends dilrelaxclock
