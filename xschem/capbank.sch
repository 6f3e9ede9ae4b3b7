v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=RANGE}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=ICH}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=STEERA}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=STEERD}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=STEERB}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=SENSEA}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=SENSEB}
C {opin.sym} -400 -330 0 0 {name=p10 lab=PULLA}
C {opin.sym} -400 -300 0 0 {name=p11 lab=PULLB}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=RESETA}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=RESETB}
C {opin.sym} -400 -210 0 0 {name=p14 lab=SNA}
C {opin.sym} -400 -180 0 0 {name=p15 lab=SNB}
C {opin.sym} -400 -150 0 0 {name=p16 lab=RANGEON}
T {bank A: one fixed unit for the high range, seven more by RANGE for the low range} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA0 model=cap_cmim w=17.12e-6 l=17.12e-6 m=1 spiceprefix=X}
T {high-range unit, about 0.45 pF, sized on the whole oscillator at tt so that the 8 MHz range sits at 8 times the 1 MHz range} 20 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=plateA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CA1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=plateA}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=bottomA}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CA2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=plateA}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=bottomA}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CA3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=plateA}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=bottomA}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CA4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=plateA}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=bottomA}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CA5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=plateA}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=bottomA}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CA6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=plateA}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=bottomA}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CA7 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
T {0.5 pF units, 18.2 um square at 1.5 fF/um2} 720 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=plateA}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=bottomA}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=MRA l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {range switch, w 10u keeps its own pedestal I_C*Ron under 0.5 mV} 920 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 100 0 0 {name=l17 lab=RANGEON}
C {lab_pin.sym} 900 70 0 1 {name=l18 lab=bottomA}
C {lab_pin.sym} 900 130 0 1 {name=l19 lab=foot}
C {lab_pin.sym} 900 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSTA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering, small for low injection, its Ron is outside the frequency law} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=STEERA}
C {lab_pin.sym} 20 270 0 1 {name=l22 lab=ICH}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=plateA}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MDSTA l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half-size dummy, takes back the plate-side charge} 340 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 300 0 0 {name=l25 lab=steerAb}
C {lab_pin.sym} 320 270 0 1 {name=l26 lab=plateA}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=plateA}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MSNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense switch, carries no DC current} 640 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l29 lab=SENSEA}
C {lab_pin.sym} 620 270 0 1 {name=l30 lab=plateA}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=SNA}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MDSNA l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half-size dummy on the plate side} 940 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 300 0 0 {name=l33 lab=PULLA}
C {lab_pin.sym} 920 270 0 1 {name=l34 lab=plateA}
C {lab_pin.sym} 920 330 0 1 {name=l35 lab=plateA}
C {lab_pin.sym} 920 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MPLA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense pull-down, narrow because its turn-off charge is the one left without a dummy} 1240 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=PULLA}
C {lab_pin.sym} 1220 270 0 1 {name=l38 lab=SNA}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MRSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {plate reset, small for low injection: 0.5 pF clears in 15 ns, 4 pF has 500 ns} 1540 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 300 0 0 {name=l41 lab=RESETA}
C {lab_pin.sym} 1520 270 0 1 {name=l42 lab=plateA}
C {lab_pin.sym} 1520 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l44 lab=VSS}
T {bank B: the mirror image of bank A} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CB0 model=cap_cmim w=17.12e-6 l=17.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=plateB}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CB1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l47 lab=plateB}
C {lab_pin.sym} 100 630 0 0 {name=l48 lab=bottomB}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CB2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l49 lab=plateB}
C {lab_pin.sym} 200 630 0 0 {name=l50 lab=bottomB}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CB3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l51 lab=plateB}
C {lab_pin.sym} 300 630 0 0 {name=l52 lab=bottomB}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CB4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l53 lab=plateB}
C {lab_pin.sym} 400 630 0 0 {name=l54 lab=bottomB}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CB5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l55 lab=plateB}
C {lab_pin.sym} 500 630 0 0 {name=l56 lab=bottomB}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CB6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l57 lab=plateB}
C {lab_pin.sym} 600 630 0 0 {name=l58 lab=bottomB}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CB7 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l59 lab=plateB}
C {lab_pin.sym} 700 630 0 0 {name=l60 lab=bottomB}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 700 0 0 {name=MRB l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 700 0 0 {name=l61 lab=RANGEON}
C {lab_pin.sym} 900 670 0 1 {name=l62 lab=bottomB}
C {lab_pin.sym} 900 730 0 1 {name=l63 lab=foot}
C {lab_pin.sym} 900 700 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSTB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l65 lab=STEERB}
C {lab_pin.sym} 20 870 0 1 {name=l66 lab=ICH}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=plateB}
C {lab_pin.sym} 20 900 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MDSTB l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l69 lab=steerBb}
C {lab_pin.sym} 320 870 0 1 {name=l70 lab=plateB}
C {lab_pin.sym} 320 930 0 1 {name=l71 lab=plateB}
C {lab_pin.sym} 320 900 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MSNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l73 lab=SENSEB}
C {lab_pin.sym} 620 870 0 1 {name=l74 lab=plateB}
C {lab_pin.sym} 620 930 0 1 {name=l75 lab=SNB}
C {lab_pin.sym} 620 900 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MDSNB l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l77 lab=PULLB}
C {lab_pin.sym} 920 870 0 1 {name=l78 lab=plateB}
C {lab_pin.sym} 920 930 0 1 {name=l79 lab=plateB}
C {lab_pin.sym} 920 900 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MPLB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l81 lab=PULLB}
C {lab_pin.sym} 1220 870 0 1 {name=l82 lab=SNB}
C {lab_pin.sym} 1220 930 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MRSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l85 lab=RESETB}
C {lab_pin.sym} 1520 870 0 1 {name=l86 lab=plateB}
C {lab_pin.sym} 1520 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l88 lab=VSS}
T {dummy leg: I_C to VSS through the dead time} 0 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSTD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same size as the bank steering switches} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1200 0 0 {name=l89 lab=STEERD}
C {lab_pin.sym} 20 1170 0 1 {name=l90 lab=ICH}
C {lab_pin.sym} 20 1230 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=VSS}
T {local inverters for the dummy gates, the sense pull-downs and the range switch, also used by integ} 400 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1150 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverters, loads are a few fF} 440 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1150 0 0 {name=l93 lab=STEERA}
C {lab_pin.sym} 420 1120 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 420 1180 0 1 {name=l95 lab=steerAb}
C {lab_pin.sym} 420 1150 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1250 0 0 {name=l97 lab=STEERA}
C {lab_pin.sym} 420 1220 0 1 {name=l98 lab=steerAb}
C {lab_pin.sym} 420 1280 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 420 1250 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1150 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1150 0 0 {name=l101 lab=STEERB}
C {lab_pin.sym} 620 1120 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 620 1180 0 1 {name=l103 lab=steerBb}
C {lab_pin.sym} 620 1150 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1250 0 0 {name=l105 lab=STEERB}
C {lab_pin.sym} 620 1220 0 1 {name=l106 lab=steerBb}
C {lab_pin.sym} 620 1280 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 620 1250 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1150 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1150 0 0 {name=l109 lab=SENSEA}
C {lab_pin.sym} 820 1120 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 820 1180 0 1 {name=l111 lab=PULLA}
C {lab_pin.sym} 820 1150 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l113 lab=SENSEA}
C {lab_pin.sym} 820 1220 0 1 {name=l114 lab=PULLA}
C {lab_pin.sym} 820 1280 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 820 1250 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1150 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1150 0 0 {name=l117 lab=SENSEB}
C {lab_pin.sym} 1020 1120 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1020 1180 0 1 {name=l119 lab=PULLB}
C {lab_pin.sym} 1020 1150 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1250 0 0 {name=l121 lab=SENSEB}
C {lab_pin.sym} 1020 1220 0 1 {name=l122 lab=PULLB}
C {lab_pin.sym} 1020 1280 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1020 1250 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1150 0 0 {name=MIP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1150 0 0 {name=l125 lab=RANGE}
C {lab_pin.sym} 1220 1120 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1220 1180 0 1 {name=l127 lab=RANGEON}
C {lab_pin.sym} 1220 1150 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MIN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l129 lab=RANGE}
C {lab_pin.sym} 1220 1220 0 1 {name=l130 lab=RANGEON}
C {lab_pin.sym} 1220 1280 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 1250 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MDRSA l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half-size dummy for the reset switch, on steerBb, which rises as RESETA falls} 1840 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 300 0 0 {name=l200 lab=steerBb}
C {lab_pin.sym} 1820 270 0 1 {name=l201 lab=plateA}
C {lab_pin.sym} 1820 330 0 1 {name=l202 lab=plateA}
C {lab_pin.sym} 1820 300 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MDRSB l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l212 lab=steerAb}
C {lab_pin.sym} 1820 870 0 1 {name=l213 lab=plateB}
C {lab_pin.sym} 1820 930 0 1 {name=l214 lab=plateB}
C {lab_pin.sym} 1820 900 0 1 {name=l215 lab=VSS}
T {range switch foot, shared by both banks, at VSS on the low range and at VDD on the high range, where the off range switches then see a negative VGS and leave the floating bottom plates alone} 1400 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1150 0 0 {name=MFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, supplies leakage only} 1440 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 1150 0 0 {name=l204 lab=RANGEON}
C {lab_pin.sym} 1420 1120 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1420 1180 0 1 {name=l206 lab=foot}
C {lab_pin.sym} 1420 1150 0 1 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1250 0 0 {name=MFN l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w 80u, because the other bank's reset current dips the foot under the charging ramp} 1440 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 1250 0 0 {name=l208 lab=RANGEON}
C {lab_pin.sym} 1420 1220 0 1 {name=l209 lab=foot}
C {lab_pin.sym} 1420 1280 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1420 1250 0 1 {name=l211 lab=VSS}
