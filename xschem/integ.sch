v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -640 0 0 {name=p3 lab=EN}
C {ipin.sym} -800 -610 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} -800 -580 0 0 {name=p5 lab=PBIAS}
C {ipin.sym} -800 -550 0 0 {name=p6 lab=SNA}
C {ipin.sym} -800 -520 0 0 {name=p7 lab=SNB}
C {ipin.sym} -800 -490 0 0 {name=p8 lab=TAP}
C {ipin.sym} -800 -460 0 0 {name=p9 lab=PRESET}
C {ipin.sym} -800 -430 0 0 {name=p10 lab=SENSEA}
C {ipin.sym} -800 -400 0 0 {name=p11 lab=SENSEB}
C {ipin.sym} -800 -370 0 0 {name=p12 lab=PULLA}
C {ipin.sym} -800 -340 0 0 {name=p13 lab=PULLB}
C {ipin.sym} -800 -310 0 0 {name=p14 lab=CHOPA}
C {ipin.sym} -800 -280 0 0 {name=p15 lab=CHOPAN}
C {ipin.sym} -800 -250 0 0 {name=p16 lab=CHOPB}
C {ipin.sym} -800 -220 0 0 {name=p17 lab=CHOPBN}
C {ipin.sym} -800 -190 0 0 {name=p18 lab=RANGEON}
C {opin.sym} -800 -160 0 0 {name=p19 lab=VTH}
C {iopin.sym} -800 -130 0 0 {name=p20 lab=IT1}
C {iopin.sym} -800 -100 0 0 {name=p21 lab=IT2}
C {iopin.sym} -800 -70 0 0 {name=p22 lab=IT3}
C {iopin.sym} -800 -40 0 0 {name=p23 lab=IT4}
C {ipin.sym} -800 -10 0 0 {name=p24 lab=VR}
C {ipin.sym} -800 20 0 0 {name=p25 lab=DRIVE}
C {ipin.sym} -800 50 0 0 {name=p26 lab=RANGE}
T {transconductor A} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MPA1 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l1 lab=gateA1}
C {lab_pin.sym} -180 -30 0 1 {name=l2 lab=IT1}
C {lab_pin.sym} -180 0 0 1 {name=l3 lab=IT1}
C {lab_pin.sym} -180 30 0 1 {name=l4 lab=drainA1}
T {1.5/2 um: with both gates at VSS the pair keeps 0.19 V or more above the mirror diode at every corner, and each tail still has 50 mV over VDSsat at ss -40 C, 1.08 V} -160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPA2 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=gateA2}
C {lab_pin.sym} 120 -30 0 1 {name=l6 lab=IT2}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=IT2}
C {lab_pin.sym} 120 30 0 1 {name=l8 lab=drainA2}
C {sg13g2_pr/rppd.sym} -50 -150 0 0 {name=RDA1 w=0.5e-6 l=708e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 -180 0 0 {name=l9 lab=IT1}
C {lab_pin.sym} -50 -120 0 0 {name=l10 lab=degenA}
C {sg13g2_pr/rppd.sym} -50 -50 0 0 {name=RDA2 w=0.5e-6 l=708e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 -80 0 0 {name=l11 lab=degenA}
C {lab_pin.sym} -50 -20 0 0 {name=l12 lab=IT2}
T {2 x 360 kohm: I_T R_DEG is 3.2 V_TAP at code 64, 2.5 V_TAP at code 127} -20 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MNA1 l=4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MKA1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=lMKA1g lab=cascodeBias}
C {lab_pin.sym} -180 70 0 1 {name=lMKA1d lab=drainA1}
C {lab_pin.sym} -180 100 0 1 {name=lMKA1b lab=VSS}
C {lab_pin.sym} -180 130 0 1 {name=lMKA1s lab=footA1}
C {lab_pin.sym} -220 200 0 0 {name=l13 lab=mirrorA}
C {lab_pin.sym} -180 170 0 1 {name=l14 lab=footA1}
C {lab_pin.sym} -180 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 230 0 1 {name=l16 lab=VSS}
T {mirror: the diode stays near 0.2 V at ff 125 C so the idle pair keeps its VSD, with 60 to 100 mV across each cascode. Wide cascodes keep their own VGS low} -160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MNA2 l=4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MKA2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=lMKA2g lab=cascodeBias}
C {lab_pin.sym} 120 70 0 1 {name=lMKA2d lab=drainA2}
C {lab_pin.sym} 120 100 0 1 {name=lMKA2b lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=lMKA2s lab=footA2}
C {lab_pin.sym} 80 200 0 0 {name=l17 lab=mirrorA}
C {lab_pin.sym} 120 170 0 1 {name=l18 lab=footA2}
C {lab_pin.sym} 120 200 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 230 0 1 {name=l20 lab=VSS}
T {chopper} 300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=CHOPAN}
C {lab_pin.sym} 420 -30 0 1 {name=l22 lab=SNA}
C {lab_pin.sym} 420 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l24 lab=gateA1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MCA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=CHOPAN}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=tapA}
C {lab_pin.sym} 620 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l28 lab=gateA2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MCA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=CHOPA}
C {lab_pin.sym} 820 -30 0 1 {name=l30 lab=SNA}
C {lab_pin.sym} 820 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 30 0 1 {name=l32 lab=gateA2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MCA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=CHOPA}
C {lab_pin.sym} 1020 -30 0 1 {name=l34 lab=tapA}
C {lab_pin.sym} 1020 0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 30 0 1 {name=l36 lab=gateA1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MCA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l37 lab=CHOPAN}
C {lab_pin.sym} 420 220 0 1 {name=l38 lab=mirrorA}
C {lab_pin.sym} 420 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 280 0 1 {name=l40 lab=drainA1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MCA6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l41 lab=CHOPAN}
C {lab_pin.sym} 620 220 0 1 {name=l42 lab=sum}
C {lab_pin.sym} 620 250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 280 0 1 {name=l44 lab=drainA2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MCA7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l45 lab=CHOPA}
C {lab_pin.sym} 820 220 0 1 {name=l46 lab=mirrorA}
C {lab_pin.sym} 820 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 820 280 0 1 {name=l48 lab=drainA2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MCA8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l49 lab=CHOPA}
C {lab_pin.sym} 1020 220 0 1 {name=l50 lab=sum}
C {lab_pin.sym} 1020 250 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 280 0 1 {name=l52 lab=drainA1}
T {TAP gate: TAP in its own half, VSS in the idle half} 1200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MTA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l53 lab=SENSEA}
C {lab_pin.sym} 1320 -30 0 1 {name=l54 lab=TAP}
C {lab_pin.sym} 1320 0 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 30 0 1 {name=l56 lab=tapA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MTA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l57 lab=PULLA}
C {lab_pin.sym} 1520 -30 0 1 {name=l58 lab=tapA}
C {lab_pin.sym} 1520 0 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 30 0 1 {name=l60 lab=VSS}
T {transconductor B} -400 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 900 0 0 {name=MPB1 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 900 0 0 {name=l61 lab=gateB1}
C {lab_pin.sym} -180 870 0 1 {name=l62 lab=IT3}
C {lab_pin.sym} -180 900 0 1 {name=l63 lab=IT3}
C {lab_pin.sym} -180 930 0 1 {name=l64 lab=drainB1}
T {1.5/2 um: with both gates at VSS the pair keeps 0.19 V or more above the mirror diode at every corner, and each tail still has 50 mV over VDSsat at ss -40 C, 1.08 V} -160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MPB2 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 900 0 0 {name=l65 lab=gateB2}
C {lab_pin.sym} 120 870 0 1 {name=l66 lab=IT4}
C {lab_pin.sym} 120 900 0 1 {name=l67 lab=IT4}
C {lab_pin.sym} 120 930 0 1 {name=l68 lab=drainB2}
C {sg13g2_pr/rppd.sym} -50 750 0 0 {name=RDB1 w=0.5e-6 l=708e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 720 0 0 {name=l69 lab=IT3}
C {lab_pin.sym} -50 780 0 0 {name=l70 lab=degenB}
C {sg13g2_pr/rppd.sym} -50 850 0 0 {name=RDB2 w=0.5e-6 l=708e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 820 0 0 {name=l71 lab=degenB}
C {lab_pin.sym} -50 880 0 0 {name=l72 lab=IT4}
T {2 x 360 kohm: I_T R_DEG is 3.2 V_TAP at code 64, 2.5 V_TAP at code 127} -20 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1100 0 0 {name=MNB1 l=4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1000 0 0 {name=MKB1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 1000 0 0 {name=lMKB1g lab=cascodeBias}
C {lab_pin.sym} -180 970 0 1 {name=lMKB1d lab=drainB1}
C {lab_pin.sym} -180 1000 0 1 {name=lMKB1b lab=VSS}
C {lab_pin.sym} -180 1030 0 1 {name=lMKB1s lab=footB1}
C {lab_pin.sym} -220 1100 0 0 {name=l73 lab=mirrorB}
C {lab_pin.sym} -180 1070 0 1 {name=l74 lab=footB1}
C {lab_pin.sym} -180 1100 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} -180 1130 0 1 {name=l76 lab=VSS}
T {mirror: the diode stays near 0.2 V at ff 125 C so the idle pair keeps its VSD, with 60 to 100 mV across each cascode. Wide cascodes keep their own VGS low} -160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=MNB2 l=4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MKB2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1000 0 0 {name=lMKB2g lab=cascodeBias}
C {lab_pin.sym} 120 970 0 1 {name=lMKB2d lab=drainB2}
C {lab_pin.sym} 120 1000 0 1 {name=lMKB2b lab=VSS}
C {lab_pin.sym} 120 1030 0 1 {name=lMKB2s lab=footB2}
C {lab_pin.sym} 80 1100 0 0 {name=l77 lab=mirrorB}
C {lab_pin.sym} 120 1070 0 1 {name=l78 lab=footB2}
C {lab_pin.sym} 120 1100 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 120 1130 0 1 {name=l80 lab=VSS}
T {chopper} 300 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MCB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l81 lab=CHOPBN}
C {lab_pin.sym} 420 870 0 1 {name=l82 lab=SNB}
C {lab_pin.sym} 420 900 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 420 930 0 1 {name=l84 lab=gateB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MCB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l85 lab=CHOPBN}
C {lab_pin.sym} 620 870 0 1 {name=l86 lab=tapB}
C {lab_pin.sym} 620 900 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 930 0 1 {name=l88 lab=gateB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MCB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l89 lab=CHOPB}
C {lab_pin.sym} 820 870 0 1 {name=l90 lab=SNB}
C {lab_pin.sym} 820 900 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 820 930 0 1 {name=l92 lab=gateB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MCB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l93 lab=CHOPB}
C {lab_pin.sym} 1020 870 0 1 {name=l94 lab=tapB}
C {lab_pin.sym} 1020 900 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 930 0 1 {name=l96 lab=gateB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1150 0 0 {name=MCB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1150 0 0 {name=l97 lab=CHOPBN}
C {lab_pin.sym} 420 1120 0 1 {name=l98 lab=mirrorB}
C {lab_pin.sym} 420 1150 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 420 1180 0 1 {name=l100 lab=drainB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1150 0 0 {name=MCB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1150 0 0 {name=l101 lab=CHOPBN}
C {lab_pin.sym} 620 1120 0 1 {name=l102 lab=sum}
C {lab_pin.sym} 620 1150 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 1180 0 1 {name=l104 lab=drainB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1150 0 0 {name=MCB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1150 0 0 {name=l105 lab=CHOPB}
C {lab_pin.sym} 820 1120 0 1 {name=l106 lab=mirrorB}
C {lab_pin.sym} 820 1150 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 820 1180 0 1 {name=l108 lab=drainB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=MCB8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1150 0 0 {name=l109 lab=CHOPB}
C {lab_pin.sym} 1020 1120 0 1 {name=l110 lab=sum}
C {lab_pin.sym} 1020 1150 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 1180 0 1 {name=l112 lab=drainB1}
T {TAP gate: TAP in its own half, VSS in the idle half} 1200 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MTB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 900 0 0 {name=l113 lab=SENSEB}
C {lab_pin.sym} 1320 870 0 1 {name=l114 lab=TAP}
C {lab_pin.sym} 1320 900 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1320 930 0 1 {name=l116 lab=tapB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MTB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l117 lab=PULLB}
C {lab_pin.sym} 1520 870 0 1 {name=l118 lab=tapB}
C {lab_pin.sym} 1520 900 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 930 0 1 {name=l120 lab=VSS}
T {second stage} 2000 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -50 0 0 {name=MLOAD l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -50 0 0 {name=l133 lab=DRIVE}
C {lab_pin.sym} 2420 -80 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 2420 -50 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2420 -20 0 1 {name=l136 lab=VTH}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=MGAIN l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 150 0 0 {name=l137 lab=sum}
C {lab_pin.sym} 2420 120 0 1 {name=l138 lab=VTH}
C {lab_pin.sym} 2420 150 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2420 180 0 1 {name=l140 lab=limit}
T {4/3 of a tail on the tails' own gate, so the second stage follows I_R; from PBIAS its current rose 6 % with supply at ff 125 C} 2440 -100 0 0 0.2 0.2 {}
T {near the mirror diode's current density, so sum keeps its distance to the idle diode from 27 C to 125 C (at 5/4 um it fell 20 mV)} 2440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 350 0 0 {name=MLIMIT l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 350 0 0 {name=l141 lab=NBIAS}
C {lab_pin.sym} 2420 320 0 1 {name=l142 lab=limit}
C {lab_pin.sym} 2420 350 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2420 380 0 1 {name=l144 lab=VSS}
T {eight NBIAS units, about 2 uA: caps the pull-down so the clamp can win} 2440 300 0 0 0.2 0.2 {}
T {integrating capacitor, 2 pF low range, 0.25 pF high range} 2800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2900 0 0 0 {name=CINT model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l145 lab=sum}
C {lab_pin.sym} 2900 30 0 0 {name=l146 lab=VTH}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=CINTLOW1 model=cap_cmim w=24.11e-6 l=24.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=CINTLOW2 model=cap_cmim w=24.11e-6 l=24.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l416 lab=switched}
C {lab_pin.sym} 3300 30 0 0 {name=l417 lab=VTH}
T {two halves of 1.75 pF, each within the 30 um side of one MIM unit} 3300 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 -30 0 0 {name=l147 lab=switched}
C {lab_pin.sym} 3100 30 0 0 {name=l148 lab=VTH}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 250 0 0 {name=MRANGE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 250 0 0 {name=l149 lab=RANGEON}
C {lab_pin.sym} 3120 220 0 1 {name=l150 lab=switched}
C {lab_pin.sym} 3120 250 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 3120 280 0 1 {name=l152 lab=sum}
T {static, RANGE changes only while EN is low} 3140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 250 0 0 {name=MHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 250 0 0 {name=lMHOLDg lab=RANGE}
C {lab_pin.sym} 3520 220 0 1 {name=lMHOLDd lab=switched}
C {lab_pin.sym} 3520 250 0 1 {name=lMHOLDb lab=VSS}
C {lab_pin.sym} 3520 280 0 1 {name=lMHOLDs lab=VTH}
T {holds the switched section's free plate on VTH on the high range. Left floating it followed VTH below VSS after a start from VTH at VDD and leaked into sum through MRANGE, 0.35 % of the high range for tens of us} 3540 200 0 0 0.2 0.2 {}
T {clamp, VTH kept above 0.1 V} 2000 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 750 0 0 {name=MCLAMPBIAS l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 750 0 0 {name=l153 lab=PBIAS}
C {lab_pin.sym} 2020 720 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 2020 750 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2020 780 0 1 {name=l156 lab=clampGate}
T {about 50 nA} 2040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 950 0 0 {name=MCLAMPDIODE l=16u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 950 0 0 {name=l157 lab=clampGate}
C {lab_pin.sym} 2020 920 0 1 {name=l158 lab=clampGate}
C {lab_pin.sym} 2020 950 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2020 980 0 1 {name=l160 lab=VSS}
T {long, so the clamp sits near 0.1 V at every corner: a lower VTH lets a clock of unreset plates hold itself} 2040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 850 0 0 {name=MCLAMP l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 850 0 0 {name=l161 lab=clampGate}
C {lab_pin.sym} 2420 820 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 2420 850 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2420 880 0 1 {name=l164 lab=VTH}
T {200 times the diode's W/L: conducts from about 0.18 V down} 2440 800 0 0 0.2 0.2 {}
T {preset: set-reset cell released by the first SENSEB rise after EN, once VR is up} 3800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -50 0 0 {name=MR5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6780 -50 0 0 {name=l400 lab=notReady}
C {lab_pin.sym} 6820 -80 0 1 {name=l401 lab=releasedStack}
C {lab_pin.sym} 6820 -50 0 1 {name=l402 lab=VDD}
C {lab_pin.sym} 6820 -20 0 1 {name=l403 lab=readyStack}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 350 0 0 {name=MR6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6780 350 0 0 {name=l404 lab=notReady}
C {lab_pin.sym} 6820 320 0 1 {name=l405 lab=released}
C {lab_pin.sym} 6820 350 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 6820 380 0 1 {name=l407 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -50 0 0 {name=MREADYP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, a tenth of a bias unit} 6400 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 6480 -50 0 0 {name=l408 lab=PBIAS}
C {lab_pin.sym} 6520 -80 0 1 {name=l409 lab=VDD}
C {lab_pin.sym} 6520 -50 0 1 {name=l410 lab=VDD}
C {lab_pin.sym} 6520 -20 0 1 {name=l411 lab=notReady}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 350 0 0 {name=MREADYN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the preset until VR is up; with EN tied to VDD an early release sent VTH to the clamp and locked a clock of unreset plates} 6300 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 6480 350 0 0 {name=l412 lab=VR}
C {lab_pin.sym} 6520 320 0 1 {name=l413 lab=notReady}
C {lab_pin.sym} 6520 350 0 1 {name=l414 lab=VSS}
C {lab_pin.sym} 6520 380 0 1 {name=l415 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -50 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 -50 0 0 {name=l165 lab=EN}
C {lab_pin.sym} 3820 -80 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 3820 -50 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 3820 -20 0 1 {name=l168 lab=enableBar}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 150 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 150 0 0 {name=l169 lab=EN}
C {lab_pin.sym} 3820 120 0 1 {name=l170 lab=enableBar}
C {lab_pin.sym} 3820 150 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3820 180 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -50 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 -50 0 0 {name=l173 lab=enableBar}
C {lab_pin.sym} 4120 -80 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 4120 -50 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 4120 -20 0 1 {name=l176 lab=releasedStack}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 150 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 150 0 0 {name=l177 lab=presetOn}
C {lab_pin.sym} 4120 120 0 1 {name=l178 lab=readyStack}
C {lab_pin.sym} 4120 150 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 4120 180 0 1 {name=l180 lab=released}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 350 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 350 0 0 {name=l181 lab=enableBar}
C {lab_pin.sym} 4120 320 0 1 {name=l182 lab=released}
C {lab_pin.sym} 4120 350 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 4120 380 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 550 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 550 0 0 {name=l185 lab=presetOn}
C {lab_pin.sym} 4120 520 0 1 {name=l186 lab=released}
C {lab_pin.sym} 4120 550 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 4120 580 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -50 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 -50 0 0 {name=l189 lab=SENSEB}
C {lab_pin.sym} 4420 -80 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 4420 -50 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 4420 -20 0 1 {name=l192 lab=presetStack}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 150 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 150 0 0 {name=l193 lab=released}
C {lab_pin.sym} 4420 120 0 1 {name=l194 lab=presetStack}
C {lab_pin.sym} 4420 150 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 4420 180 0 1 {name=l196 lab=presetOn}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 350 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 350 0 0 {name=l197 lab=SENSEB}
C {lab_pin.sym} 4420 320 0 1 {name=l198 lab=presetOn}
C {lab_pin.sym} 4420 350 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 4420 380 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 550 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 550 0 0 {name=l201 lab=released}
C {lab_pin.sym} 4420 520 0 1 {name=l202 lab=presetOn}
C {lab_pin.sym} 4420 550 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 4420 580 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -50 0 0 {name=MPRESETN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 -50 0 0 {name=l205 lab=presetOn}
C {lab_pin.sym} 4720 -80 0 1 {name=l206 lab=VTH}
C {lab_pin.sym} 4720 -50 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 4720 -20 0 1 {name=l208 lab=PRESET}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 150 0 0 {name=MPRESETP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 150 0 0 {name=l209 lab=released}
C {lab_pin.sym} 4720 120 0 1 {name=l210 lab=PRESET}
C {lab_pin.sym} 4720 150 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 4720 180 0 1 {name=l212 lab=VTH}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 350 0 0 {name=MBALANCE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 350 0 0 {name=l213 lab=presetOn}
C {lab_pin.sym} 4720 320 0 1 {name=l214 lab=sum}
C {lab_pin.sym} 4720 350 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 4720 380 0 1 {name=l216 lab=mirrorA}
T {summing node held at the diode voltage during the preset, so the loop starts balanced} 4740 300 0 0 0.2 0.2 {}
T {cascode bias} 1650 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -50 0 0 {name=MCASCP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -50 0 0 {name=l300 lab=PBIAS}
C {lab_pin.sym} 1720 -80 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1720 -50 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 1720 -20 0 1 {name=l303 lab=cascodeBias}
T {about 0.2 uA} 1740 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MCASCK l=1u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 150 0 0 {name=l304 lab=cascodeBias}
C {lab_pin.sym} 1720 120 0 1 {name=l305 lab=cascodeBias}
C {lab_pin.sym} 1720 150 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 1720 180 0 1 {name=l307 lab=cascodeMid}
T {27 times below the cascodes' current density: each foot sits 85 to 140 mV under the idle diode, so the output cascode keeps its VDS while the summing node dips at 125 C} 1740 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 350 0 0 {name=MCASCN l=4u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 350 0 0 {name=l308 lab=cascodeMid}
C {lab_pin.sym} 1720 320 0 1 {name=l309 lab=cascodeMid}
C {lab_pin.sym} 1720 350 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 1720 380 0 1 {name=l311 lab=VSS}
T {a mirror bottom device at its own current density: cascodeMid follows the diode} 1740 300 0 0 0.2 0.2 {}
