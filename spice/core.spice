* dilrelaxclock timing core: trimmed resistor, capacitor banks, chopped integrator
.subckt core VDD VSS EN RANGE NBIAS PBIAS VR ICH IT1 IT2 IT3 IT4 DRIVE
+ STEERA STEERD STEERB SENSEA SENSEB RESETA RESETB CHOPA CHOPAN CHOPB CHOPBN
+ TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] SNA SNB VTH TAP RANGEON

xrtrim VDD VSS VR TAP preset TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] rtrim

xcapbank VDD VSS RANGE ICH STEERA STEERD STEERB SENSEA SENSEB pullA pullB
+ RESETA RESETB SNA SNB RANGEON capbank

xinteg VDD VSS EN NBIAS PBIAS SNA SNB TAP preset SENSEA SENSEB pullA pullB
+ CHOPA CHOPAN CHOPB CHOPBN RANGEON VTH IT1 IT2 IT3 IT4 VR DRIVE RANGE integ

* estimated wire loads inside the core
cwire_pullA pullA VSS 5f
cwire_pullB pullB VSS 5f
cwire_preset preset VSS 5f

.ends core
