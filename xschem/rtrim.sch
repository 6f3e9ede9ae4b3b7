v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VR}
C {iopin.sym} -400 120 0 0 {name=p4 lab=TAP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=PRESET}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TRIM[6]}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TRIM[5]}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TRIM[4]}
C {ipin.sym} -400 320 0 0 {name=p9 lab=TRIM[3]}
C {ipin.sym} -400 360 0 0 {name=p10 lab=TRIM[2]}
C {ipin.sym} -400 400 0 0 {name=p11 lab=TRIM[1]}
C {ipin.sym} -400 440 0 0 {name=p12 lab=TRIM[0]}
T {r_top, plain rppd, long segments} -40 -120 0 0 0.2 0.2 {}
T {PRESET halfway up r_top, near 3.5 V_TAP, sets VTH before the loop runs} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rtop_1 w=0.500e-6 l=76.520e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VR}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=top_1}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=Rtop_2 w=0.500e-6 l=76.520e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 50 0 0 {name=l3 lab=top_1}
C {lab_pin.sym} 0 110 0 0 {name=l4 lab=PRESET}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=Rtop_3 w=0.500e-6 l=76.520e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=PRESET}
C {lab_pin.sym} 0 190 0 0 {name=l6 lab=top_3}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=Rtop_4 w=0.500e-6 l=76.520e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l7 lab=top_3}
C {lab_pin.sym} 0 270 0 0 {name=l8 lab=TAP}
T {r_t fixed part} 160 -160 0 0 0.2 0.2 {}
T {rsil share and l 1.3u chosen by minimax of the tc over bcs, typ and wcs} 160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -100 0 0 {name=Rtc w=0.500e-6 l=14.140e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l9 lab=TAP}
C {lab_pin.sym} 200 -70 0 0 {name=l10 lab=silicide}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rfixed_1 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l11 lab=silicide}
C {lab_pin.sym} 200 30 0 0 {name=l12 lab=fixed_1}
C {sg13g2_pr/rppd.sym} 200 80 0 0 {name=Rfixed_2 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 50 0 0 {name=l13 lab=fixed_1}
C {lab_pin.sym} 200 110 0 0 {name=l14 lab=fixed_2}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=Rfixed_3 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 130 0 0 {name=l15 lab=fixed_2}
C {lab_pin.sym} 200 190 0 0 {name=l16 lab=fixed_3}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=Rfixed_4 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 210 0 0 {name=l17 lab=fixed_3}
C {lab_pin.sym} 200 270 0 0 {name=l18 lab=fixed_4}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=Rfixed_5 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 290 0 0 {name=l19 lab=fixed_4}
C {lab_pin.sym} 200 350 0 0 {name=l20 lab=fixed_5}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=Rfixed_6 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l21 lab=fixed_5}
C {lab_pin.sym} 200 430 0 0 {name=l22 lab=fixed_6}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=Rfixed_7 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 450 0 0 {name=l23 lab=fixed_6}
C {lab_pin.sym} 200 510 0 0 {name=l24 lab=fixed_7}
C {sg13g2_pr/rppd.sym} 200 560 0 0 {name=Rfixed_8 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 530 0 0 {name=l25 lab=fixed_7}
C {lab_pin.sym} 200 590 0 0 {name=l26 lab=fixed_8}
C {sg13g2_pr/rppd.sym} 200 640 0 0 {name=Rfixed_9 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 610 0 0 {name=l27 lab=fixed_8}
C {lab_pin.sym} 200 670 0 0 {name=l28 lab=fixed_9}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=Rfixed_10 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 690 0 0 {name=l29 lab=fixed_9}
C {lab_pin.sym} 200 750 0 0 {name=l30 lab=fixed_10}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=Rfixed_11 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l31 lab=fixed_10}
C {lab_pin.sym} 200 830 0 0 {name=l32 lab=fixed_11}
C {sg13g2_pr/rppd.sym} 200 880 0 0 {name=Rfixed_12 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 850 0 0 {name=l33 lab=fixed_11}
C {lab_pin.sym} 200 910 0 0 {name=l34 lab=fixed_12}
C {sg13g2_pr/rppd.sym} 200 960 0 0 {name=Rfixed_13 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 930 0 0 {name=l35 lab=fixed_12}
C {lab_pin.sym} 200 990 0 0 {name=l36 lab=fixed_13}
C {sg13g2_pr/rppd.sym} 200 1040 0 0 {name=Rfixed_14 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1010 0 0 {name=l37 lab=fixed_13}
C {lab_pin.sym} 200 1070 0 0 {name=l38 lab=fixed_14}
C {sg13g2_pr/rppd.sym} 200 1120 0 0 {name=Rfixed_15 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1090 0 0 {name=l39 lab=fixed_14}
C {lab_pin.sym} 200 1150 0 0 {name=l40 lab=fixed_15}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=Rfixed_16 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l41 lab=fixed_15}
C {lab_pin.sym} 200 1230 0 0 {name=l42 lab=fixed_16}
C {sg13g2_pr/rppd.sym} 200 1280 0 0 {name=Rfixed_17 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1250 0 0 {name=l43 lab=fixed_16}
C {lab_pin.sym} 200 1310 0 0 {name=l44 lab=fixed_17}
C {sg13g2_pr/rppd.sym} 200 1360 0 0 {name=Rfixed_18 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1330 0 0 {name=l45 lab=fixed_17}
C {lab_pin.sym} 200 1390 0 0 {name=l46 lab=fixed_18}
C {sg13g2_pr/rppd.sym} 200 1440 0 0 {name=Rfixed_19 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1410 0 0 {name=l47 lab=fixed_18}
C {lab_pin.sym} 200 1470 0 0 {name=l48 lab=fixed_19}
C {sg13g2_pr/rppd.sym} 200 1520 0 0 {name=Rfixed_20 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1490 0 0 {name=l49 lab=fixed_19}
C {lab_pin.sym} 200 1550 0 0 {name=l50 lab=fixed_20}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=Rfixed_21 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l51 lab=fixed_20}
C {lab_pin.sym} 200 1630 0 0 {name=l52 lab=fixed_21}
C {sg13g2_pr/rppd.sym} 200 1680 0 0 {name=Rfixed_22 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1650 0 0 {name=l53 lab=fixed_21}
C {lab_pin.sym} 200 1710 0 0 {name=l54 lab=fixed_22}
C {sg13g2_pr/rppd.sym} 200 1760 0 0 {name=Rfixed_23 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1730 0 0 {name=l55 lab=fixed_22}
C {lab_pin.sym} 200 1790 0 0 {name=l56 lab=fixed_23}
C {sg13g2_pr/rppd.sym} 200 1840 0 0 {name=Rfixed_24 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1810 0 0 {name=l57 lab=fixed_23}
C {lab_pin.sym} 200 1870 0 0 {name=l58 lab=fixed_24}
C {sg13g2_pr/rppd.sym} 200 1920 0 0 {name=Rfixed_25 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1890 0 0 {name=l59 lab=fixed_24}
C {lab_pin.sym} 200 1950 0 0 {name=l60 lab=fixed_25}
C {sg13g2_pr/rppd.sym} 200 2000 0 0 {name=Rfixed_26 w=0.500e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1970 0 0 {name=l61 lab=fixed_25}
C {lab_pin.sym} 200 2030 0 0 {name=l62 lab=fixed_26}
C {sg13g2_pr/rppd.sym} 200 2080 0 0 {name=Rfixed_27 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2050 0 0 {name=l63 lab=fixed_26}
C {lab_pin.sym} 200 2110 0 0 {name=l64 lab=bit0}
T {bit 0, 1 x l 1.3u} 460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=Rbit0_1 w=2.585e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l65 lab=bit0}
C {lab_pin.sym} 500 30 0 0 {name=l66 lab=bit1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=Mshort0 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l67 lab=bit0}
C {lab_pin.sym} 580 -300 0 0 {name=l68 lab=short0}
C {lab_pin.sym} 620 -270 0 1 {name=l69 lab=bit1}
C {lab_pin.sym} 620 -300 0 1 {name=l70 lab=VSS}
T {w 64u so Ron is about 10 ohm} 640 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 540 -420 0 0 {name=xinvert0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 500 -420 0 0 {name=l71 lab=TRIM[0]}
C {lab_pin.sym} 580 -420 0 1 {name=l72 lab=short0}
T {bit 1, 1 x l 1.3u} 760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rbit1_1 w=1.325e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l73 lab=bit1}
C {lab_pin.sym} 800 30 0 0 {name=l74 lab=bit2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=Mshort1 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l75 lab=bit1}
C {lab_pin.sym} 880 -300 0 0 {name=l76 lab=short1}
C {lab_pin.sym} 920 -270 0 1 {name=l77 lab=bit2}
C {lab_pin.sym} 920 -300 0 1 {name=l78 lab=VSS}
T {w 64u so Ron is about 10 ohm} 940 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 -420 0 0 {name=xinvert1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 800 -420 0 0 {name=l79 lab=TRIM[1]}
C {lab_pin.sym} 880 -420 0 1 {name=l80 lab=short1}
T {bit 2, 1 x l 1.3u} 1060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=Rbit2_1 w=0.670e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l81 lab=bit2}
C {lab_pin.sym} 1100 30 0 0 {name=l82 lab=bit3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=Mshort2 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l83 lab=bit2}
C {lab_pin.sym} 1180 -300 0 0 {name=l84 lab=short2}
C {lab_pin.sym} 1220 -270 0 1 {name=l85 lab=bit3}
C {lab_pin.sym} 1220 -300 0 1 {name=l86 lab=VSS}
T {w 64u so Ron is about 10 ohm} 1240 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1140 -420 0 0 {name=xinvert2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1100 -420 0 0 {name=l87 lab=TRIM[2]}
C {lab_pin.sym} 1180 -420 0 1 {name=l88 lab=short2}
T {bit 3, 2 x l 1.3u} 1360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rbit3_1 w=0.675e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l89 lab=bit3}
C {lab_pin.sym} 1400 30 0 0 {name=l90 lab=bit3_1}
C {sg13g2_pr/rppd.sym} 1400 80 0 0 {name=Rbit3_2 w=0.675e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 50 0 0 {name=l91 lab=bit3_1}
C {lab_pin.sym} 1400 110 0 0 {name=l92 lab=bit4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=Mshort3 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l93 lab=bit3}
C {lab_pin.sym} 1480 -300 0 0 {name=l94 lab=short3}
C {lab_pin.sym} 1520 -270 0 1 {name=l95 lab=bit4}
C {lab_pin.sym} 1520 -300 0 1 {name=l96 lab=VSS}
T {w 64u so Ron is about 10 ohm} 1540 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 -420 0 0 {name=xinvert3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1400 -420 0 0 {name=l97 lab=TRIM[3]}
C {lab_pin.sym} 1480 -420 0 1 {name=l98 lab=short3}
T {bit 4, 3 x l 1.3u} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=Rbit4_1 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l99 lab=bit4}
C {lab_pin.sym} 1700 30 0 0 {name=l100 lab=bit4_1}
C {sg13g2_pr/rppd.sym} 1700 80 0 0 {name=Rbit4_2 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 50 0 0 {name=l101 lab=bit4_1}
C {lab_pin.sym} 1700 110 0 0 {name=l102 lab=bit4_2}
C {sg13g2_pr/rppd.sym} 1700 160 0 0 {name=Rbit4_3 w=0.510e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 130 0 0 {name=l103 lab=bit4_2}
C {lab_pin.sym} 1700 190 0 0 {name=l104 lab=bit5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=Mshort4 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l105 lab=bit4}
C {lab_pin.sym} 1780 -300 0 0 {name=l106 lab=short4}
C {lab_pin.sym} 1820 -270 0 1 {name=l107 lab=bit5}
C {lab_pin.sym} 1820 -300 0 1 {name=l108 lab=VSS}
T {w 64u so Ron is about 10 ohm} 1840 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1740 -420 0 0 {name=xinvert4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1700 -420 0 0 {name=l109 lab=TRIM[4]}
C {lab_pin.sym} 1780 -420 0 1 {name=l110 lab=short4}
T {bit 5, 6 x l 1.3u} 1960 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=Rbit5_1 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l111 lab=bit5}
C {lab_pin.sym} 2000 30 0 0 {name=l112 lab=bit5_1}
C {sg13g2_pr/rppd.sym} 2000 80 0 0 {name=Rbit5_2 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 50 0 0 {name=l113 lab=bit5_1}
C {lab_pin.sym} 2000 110 0 0 {name=l114 lab=bit5_2}
C {sg13g2_pr/rppd.sym} 2000 160 0 0 {name=Rbit5_3 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 130 0 0 {name=l115 lab=bit5_2}
C {lab_pin.sym} 2000 190 0 0 {name=l116 lab=bit5_3}
C {sg13g2_pr/rppd.sym} 2000 240 0 0 {name=Rbit5_4 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 210 0 0 {name=l117 lab=bit5_3}
C {lab_pin.sym} 2000 270 0 0 {name=l118 lab=bit5_4}
C {sg13g2_pr/rppd.sym} 2000 320 0 0 {name=Rbit5_5 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 290 0 0 {name=l119 lab=bit5_4}
C {lab_pin.sym} 2000 350 0 0 {name=l120 lab=bit5_5}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=Rbit5_6 w=0.520e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l121 lab=bit5_5}
C {lab_pin.sym} 2000 430 0 0 {name=l122 lab=bit6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=Mshort5 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l123 lab=bit5}
C {lab_pin.sym} 2080 -300 0 0 {name=l124 lab=short5}
C {lab_pin.sym} 2120 -270 0 1 {name=l125 lab=bit6}
C {lab_pin.sym} 2120 -300 0 1 {name=l126 lab=VSS}
T {w 64u so Ron is about 10 ohm} 2140 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2040 -420 0 0 {name=xinvert5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2000 -420 0 0 {name=l127 lab=TRIM[5]}
C {lab_pin.sym} 2080 -420 0 1 {name=l128 lab=short5}
T {bit 6, 12 x l 1.3u} 2260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 0 0 0 {name=Rbit6_1 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l129 lab=bit6}
C {lab_pin.sym} 2300 30 0 0 {name=l130 lab=bit6_1}
C {sg13g2_pr/rppd.sym} 2300 80 0 0 {name=Rbit6_2 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 50 0 0 {name=l131 lab=bit6_1}
C {lab_pin.sym} 2300 110 0 0 {name=l132 lab=bit6_2}
C {sg13g2_pr/rppd.sym} 2300 160 0 0 {name=Rbit6_3 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 130 0 0 {name=l133 lab=bit6_2}
C {lab_pin.sym} 2300 190 0 0 {name=l134 lab=bit6_3}
C {sg13g2_pr/rppd.sym} 2300 240 0 0 {name=Rbit6_4 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 210 0 0 {name=l135 lab=bit6_3}
C {lab_pin.sym} 2300 270 0 0 {name=l136 lab=bit6_4}
C {sg13g2_pr/rppd.sym} 2300 320 0 0 {name=Rbit6_5 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 290 0 0 {name=l137 lab=bit6_4}
C {lab_pin.sym} 2300 350 0 0 {name=l138 lab=bit6_5}
C {sg13g2_pr/rppd.sym} 2300 400 0 0 {name=Rbit6_6 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 370 0 0 {name=l139 lab=bit6_5}
C {lab_pin.sym} 2300 430 0 0 {name=l140 lab=bit6_6}
C {sg13g2_pr/rppd.sym} 2300 480 0 0 {name=Rbit6_7 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 450 0 0 {name=l141 lab=bit6_6}
C {lab_pin.sym} 2300 510 0 0 {name=l142 lab=bit6_7}
C {sg13g2_pr/rppd.sym} 2300 560 0 0 {name=Rbit6_8 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 530 0 0 {name=l143 lab=bit6_7}
C {lab_pin.sym} 2300 590 0 0 {name=l144 lab=bit6_8}
C {sg13g2_pr/rppd.sym} 2300 640 0 0 {name=Rbit6_9 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 610 0 0 {name=l145 lab=bit6_8}
C {lab_pin.sym} 2300 670 0 0 {name=l146 lab=bit6_9}
C {sg13g2_pr/rppd.sym} 2300 720 0 0 {name=Rbit6_10 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 690 0 0 {name=l147 lab=bit6_9}
C {lab_pin.sym} 2300 750 0 0 {name=l148 lab=bit6_10}
C {sg13g2_pr/rppd.sym} 2300 800 0 0 {name=Rbit6_11 w=0.505e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 770 0 0 {name=l149 lab=bit6_10}
C {lab_pin.sym} 2300 830 0 0 {name=l150 lab=bit6_11}
C {sg13g2_pr/rppd.sym} 2300 880 0 0 {name=Rbit6_12 w=0.540e-6 l=1.300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 850 0 0 {name=l151 lab=bit6_11}
C {lab_pin.sym} 2300 910 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=Mshort6 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l153 lab=bit6}
C {lab_pin.sym} 2380 -300 0 0 {name=l154 lab=short6}
C {lab_pin.sym} 2420 -270 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2420 -300 0 1 {name=l156 lab=VSS}
T {w 64u so Ron is about 10 ohm} 2440 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2340 -420 0 0 {name=xinvert6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2300 -420 0 0 {name=l157 lab=TRIM[6]}
C {lab_pin.sym} 2380 -420 0 1 {name=l158 lab=short6}
