v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 120 0 0 {name=p4 lab=CMPA}
C {ipin.sym} -600 160 0 0 {name=p5 lab=CMPB}
C {opin.sym} -600 200 0 0 {name=p6 lab=STEERA}
C {opin.sym} -600 240 0 0 {name=p7 lab=STEERD}
C {opin.sym} -600 280 0 0 {name=p8 lab=STEERB}
C {opin.sym} -600 320 0 0 {name=p9 lab=SENSEA}
C {opin.sym} -600 360 0 0 {name=p10 lab=SENSEB}
C {opin.sym} -600 400 0 0 {name=p11 lab=PULLA}
C {opin.sym} -600 440 0 0 {name=p12 lab=PULLB}
C {opin.sym} -600 480 0 0 {name=p13 lab=RESETA}
C {opin.sym} -600 520 0 0 {name=p14 lab=RESETB}
C {opin.sym} -600 560 0 0 {name=p15 lab=CLK_OUT}

T {state latch, set by comparator B} -80 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=EN_N}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 150 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {reset by comparator A only while enabled} 100 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 110 0 0 {name=l3 lab=CMPA}
C {lab_pin.sym} -80 150 0 0 {name=l4 lab=EN}
C {lab_pin.sym} -80 190 0 0 {name=l5 lab=QN}
C {lab_pin.sym} 80 150 0 1 {name=l6 lab=Q}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 320 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {disabled latch rests in phase A} 80 320 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 280 0 0 {name=l7 lab=CMPB}
C {lab_pin.sym} -60 320 0 0 {name=l8 lab=EN_N}
C {lab_pin.sym} -60 360 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 60 320 0 1 {name=l10 lab=QN}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 470 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 450 0 0 {name=l11 lab=Q}
C {lab_pin.sym} -60 490 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 60 470 0 1 {name=l13 lab=PHASEA}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 600 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 580 0 0 {name=l14 lab=Q}
C {lab_pin.sym} -60 620 0 0 {name=l15 lab=EN_N}
C {lab_pin.sym} 60 600 0 1 {name=l16 lab=PHASEB}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 730 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {buf_2 for the 50 fF clock load} 60 730 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 730 0 0 {name=l17 lab=PHASEA}
C {lab_pin.sym} 40 730 0 1 {name=l18 lab=CLK_OUT}

T {dead time} 340 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 0 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {an rppd and cmim RC between two buffers gives about 1.3 ns} 460 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 0 0 0 {name=l20 lab=PHASEA}
C {lab_pin.sym} 440 0 0 1 {name=l21 lab=DELAY1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 300 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 300 0 0 {name=l26 lab=DELAY2}
C {lab_pin.sym} 440 300 0 1 {name=l27 lab=DELAYED}

T {complementary select pair} 640 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 0 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 0 0 0 {name=l30 lab=DELAYED}
C {lab_pin.sym} 740 0 0 1 {name=l31 lab=SPLIT}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 100 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_4 so the two-stage side keeps pace with the one-stage side} 760 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 100 0 0 {name=l32 lab=SPLIT}
C {lab_pin.sym} 740 100 0 1 {name=l33 lab=SELECTA}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 700 200 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_2, sized against the inv_4 for equal crossings} 760 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 200 0 0 {name=l34 lab=DELAYED}
C {lab_pin.sym} 740 200 0 1 {name=l35 lab=SELECTB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 300 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {weak cross-coupled pair pulls the two crossings together} 760 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 300 0 0 {name=l36 lab=SELECTA}
C {lab_pin.sym} 740 300 0 1 {name=l37 lab=SELECTB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 400 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 400 0 0 {name=l38 lab=SELECTB}
C {lab_pin.sym} 740 400 0 1 {name=l39 lab=SELECTA}

T {switch drivers, one cell type on the change-over edge} 1040 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 0 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 -20 0 0 {name=l100 lab=SELECTA}
C {lab_pin.sym} 1040 20 0 0 {name=l101 lab=PHASEA}
C {lab_pin.sym} 1160 0 0 1 {name=l102 lab=STEERA_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -40 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -70 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1240 -40 0 0 {name=l104 lab=STEERA_N}
C {lab_pin.sym} 1280 -10 0 1 {name=l105 lab=STEERA}
C {lab_pin.sym} 1280 -40 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 40 0 0 {name=M2 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 10 0 1 {name=l107 lab=STEERA}
C {lab_pin.sym} 1240 40 0 0 {name=l108 lab=STEERA_N}
C {lab_pin.sym} 1280 70 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1280 40 0 1 {name=l110 lab=VSS}
T {same pin and load on every select input} 1080 40 0 0 0.2 0.2 {}
T {wp 2u against wn 0.64u so rise and fall delays match} 1320 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 150 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 130 0 0 {name=l111 lab=SELECTA}
C {lab_pin.sym} 1040 170 0 0 {name=l112 lab=EN}
C {lab_pin.sym} 1160 150 0 1 {name=l113 lab=SENSEA_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 110 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 80 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1240 110 0 0 {name=l115 lab=SENSEA_N}
C {lab_pin.sym} 1280 140 0 1 {name=l116 lab=SENSEA}
C {lab_pin.sym} 1280 110 0 1 {name=l117 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 190 0 0 {name=M4 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 160 0 1 {name=l118 lab=SENSEA}
C {lab_pin.sym} 1240 190 0 0 {name=l119 lab=SENSEA_N}
C {lab_pin.sym} 1280 220 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 1280 190 0 1 {name=l121 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 300 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 280 0 0 {name=l122 lab=SELECTB}
C {lab_pin.sym} 1040 320 0 0 {name=l123 lab=PHASEB}
C {lab_pin.sym} 1160 300 0 1 {name=l124 lab=STEERB_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1240 260 0 0 {name=l126 lab=STEERB_N}
C {lab_pin.sym} 1280 290 0 1 {name=l127 lab=STEERB}
C {lab_pin.sym} 1280 260 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 340 0 0 {name=M6 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 310 0 1 {name=l129 lab=STEERB}
C {lab_pin.sym} 1240 340 0 0 {name=l130 lab=STEERB_N}
C {lab_pin.sym} 1280 370 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1280 340 0 1 {name=l132 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 450 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 430 0 0 {name=l133 lab=SELECTB}
C {lab_pin.sym} 1040 470 0 0 {name=l134 lab=STARTED}
C {lab_pin.sym} 1160 450 0 1 {name=l135 lab=SENSEB_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 410 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 380 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1240 410 0 0 {name=l137 lab=SENSEB_N}
C {lab_pin.sym} 1280 440 0 1 {name=l138 lab=SENSEB}
C {lab_pin.sym} 1280 410 0 1 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 490 0 0 {name=M8 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 460 0 1 {name=l140 lab=SENSEB}
C {lab_pin.sym} 1240 490 0 0 {name=l141 lab=SENSEB_N}
C {lab_pin.sym} 1280 520 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1280 490 0 1 {name=l143 lab=VSS}
T {sense B waits for the first phase A after enable} 1080 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1100 640 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {dummy leg rises off the phase edge and falls off the bank switch, so a bank is never left alone} 1180 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 580 0 0 {name=l160 lab=STEERA}
C {lab_pin.sym} 1020 620 0 0 {name=l161 lab=PHASEA}
C {lab_pin.sym} 1020 660 0 0 {name=l162 lab=STEERB}
C {lab_pin.sym} 1020 700 0 0 {name=l163 lab=PHASEB}
C {lab_pin.sym} 1180 640 0 1 {name=l164 lab=STEERD}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 800 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {nor2 on the sense lines, close to the dummy-leg gate load} 1180 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 780 0 0 {name=l55 lab=SENSEA}
C {lab_pin.sym} 1040 820 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1160 800 0 1 {name=l57 lab=PULLA}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 920 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1040 900 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1040 940 0 0 {name=l59 lab=SENSEB}
C {lab_pin.sym} 1160 920 0 1 {name=l60 lab=PULLB}

T {plate reset} 1640 -80 0 0 0.3 0.3 {}
T {an RC of about 0.6 ns keeps the reset 0.5 ns behind the sense edge} 1660 -30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 100 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 100 0 0 {name=l72 lab=LATE1A}
C {lab_pin.sym} 1640 100 0 1 {name=l73 lab=LATEA}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 300 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 300 0 0 {name=l76 lab=LATE1B}
C {lab_pin.sym} 1640 300 0 1 {name=l77 lab=LATEB}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 2000 0 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1920 -40 0 0 {name=l78 lab=PHASEB}
C {lab_pin.sym} 1920 0 0 0 {name=l79 lab=LATEB}
C {lab_pin.sym} 1920 40 0 0 {name=l80 lab=EN_N}
C {lab_pin.sym} 2080 0 0 1 {name=l81 lab=RESETA}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 150 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {flag set by the first phase A, cleared by enable low} 2080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 130 0 0 {name=l82 lab=LATEA}
C {lab_pin.sym} 1940 170 0 0 {name=l83 lab=STARTED}
C {lab_pin.sym} 2060 150 0 1 {name=l84 lab=STARTED_N}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 270 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 250 0 0 {name=l85 lab=EN_N}
C {lab_pin.sym} 1940 290 0 0 {name=l86 lab=STARTED_N}
C {lab_pin.sym} 2060 270 0 1 {name=l87 lab=STARTED}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 390 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {holds bank B in reset until the flag is set} 2080 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 370 0 0 {name=l88 lab=EN}
C {lab_pin.sym} 1940 410 0 0 {name=l89 lab=STARTED}
C {lab_pin.sym} 2060 390 0 1 {name=l90 lab=HOLD}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 2000 540 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1920 500 0 0 {name=l91 lab=PHASEA}
C {lab_pin.sym} 1920 540 0 0 {name=l92 lab=LATEA}
C {lab_pin.sym} 1920 580 0 0 {name=l93 lab=HOLD}
C {lab_pin.sym} 2080 540 0 1 {name=l94 lab=RESETB}
C {sg13g2_pr/rppd.sym} 500 150 0 0 {name=RDEAD w=0.5e-6 l=144e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {75 kohm} 520 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 120 0 0 {name=l200 lab=DELAY1}
C {lab_pin.sym} 500 180 0 0 {name=l201 lab=DELAY2}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=CDEAD model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
T {21 fF} 620 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 120 0 0 {name=l202 lab=DELAY2}
C {lab_pin.sym} 600 180 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/rppd.sym} 1700 -150 0 0 {name=RLATEA w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {40 kohm} 1720 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -180 0 0 {name=l204 lab=SELECTA}
C {lab_pin.sym} 1700 -120 0 0 {name=l205 lab=LATE1A}
C {sg13g2_pr/cap_cmim.sym} 1800 -150 0 0 {name=CLATEA model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -180 0 0 {name=l206 lab=LATE1A}
C {lab_pin.sym} 1800 -120 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/rppd.sym} 1900 -150 0 0 {name=RLATEB w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -180 0 0 {name=l208 lab=SELECTB}
C {lab_pin.sym} 1900 -120 0 0 {name=l209 lab=LATE1B}
C {sg13g2_pr/cap_cmim.sym} 2000 -150 0 0 {name=CLATEB model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -180 0 0 {name=l210 lab=LATE1B}
C {lab_pin.sym} 2000 -120 0 0 {name=l211 lab=VSS}
