* dilrelaxclock timing core: trimmed resistor, capacitor banks, integrator
.subckt core VDD VSS EN RANGE NBIAS PBIAS VR ICH IT1 IT2 IT3 IT4
+ STEERA STEERD STEERB SENSEA SENSEB PULLA PULLB RESETA RESETB
+ TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] SNA SNB VTH TAP

xrtrim VDD VSS VR TAP preset TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] rtrim

xcapbank VDD VSS RANGE ICH STEERA STEERD STEERB SENSEA SENSEB PULLA PULLB
+ RESETA RESETB SNA SNB capbank

xinteg VDD VSS EN NBIAS PBIAS SNA SNB TAP preset SENSEB VTH IT1 IT2 IT3 IT4 integ

.ends core
