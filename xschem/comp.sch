v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -420 0 0 {name=p3 lab=EN}
C {ipin.sym} -1000 -380 0 0 {name=p4 lab=RANGE}
C {ipin.sym} -1000 -340 0 0 {name=p5 lab=PBIAS}
C {ipin.sym} -1000 -300 0 0 {name=p6 lab=INP}
C {ipin.sym} -1000 -260 0 0 {name=p7 lab=INM}
C {opin.sym} -1000 -220 0 0 {name=p8 lab=OUT}

T {enable and range decode} -700 -580 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 -500 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -640 -500 0 0 {name=l1 lab=EN}
C {lab_pin.sym} -560 -500 0 1 {name=l2 lab=EN_N}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -600 -380 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -660 -400 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -660 -360 0 0 {name=l4 lab=RANGE}
C {lab_pin.sym} -540 -380 0 1 {name=l5 lab=HIGH_N}

T {tail, two units on both ranges} -60 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two bias units, 0.5 uA} 40 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=PBIAS}
C {lab_pin.sym} 20 -270 0 1 {name=l12 lab=TAIL_LOW}
C {lab_pin.sym} 20 -300 0 1 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drain-side switch, l 0.3u to cut hot leakage} 40 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l14 lab=TAIL_LOW}
C {lab_pin.sym} -20 -200 0 0 {name=l15 lab=EN_N}
C {lab_pin.sym} 20 -170 0 1 {name=l16 lab=TAIL}
C {lab_pin.sym} 20 -200 0 1 {name=l17 lab=VDD}

T {six more units on the high range} 160 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=2u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {six bias units, 1.5 uA} 240 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l21 lab=PBIAS}
C {lab_pin.sym} 220 -270 0 1 {name=l22 lab=TAIL_HIGH}
C {lab_pin.sym} 220 -300 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {l 0.3u to cut hot leakage} 240 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 1 {name=l24 lab=TAIL_HIGH}
C {lab_pin.sym} 180 -200 0 0 {name=l25 lab=HIGH_N}
C {lab_pin.sym} 220 -170 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} 220 -200 0 1 {name=l27 lab=VDD}

T {input pair} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=M5 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small gate on the timing plate, body on the tail for headroom} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} -20 -50 0 0 {name=l31 lab=INP}
C {lab_pin.sym} 20 -20 0 1 {name=l32 lab=MIRROR}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=M6 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the plate side} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -80 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 180 -50 0 0 {name=l35 lab=INM}
C {lab_pin.sym} 220 -20 0 1 {name=l36 lab=FIRST}
C {lab_pin.sym} 220 -50 0 1 {name=l37 lab=TAIL}

T {mirror load} -60 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, keeps the first-stage pole fast} 40 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l40 lab=MIRROR}
C {lab_pin.sym} -20 100 0 0 {name=l41 lab=MIRROR}
C {lab_pin.sym} 20 130 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the diode} 240 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 1 {name=l44 lab=FIRST}
C {lab_pin.sym} 180 100 0 0 {name=l45 lab=MIRROR}
C {lab_pin.sym} 220 130 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the second stage off while disabled} 440 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l48 lab=FIRST}
C {lab_pin.sym} 380 100 0 0 {name=l49 lab=EN_N}
C {lab_pin.sym} 420 130 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l51 lab=VSS}

T {second stage} 560 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the mirror, so it sinks half the tail at balance} 640 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 1 {name=l60 lab=SECOND}
C {lab_pin.sym} 580 100 0 0 {name=l61 lab=FIRST}
C {lab_pin.sym} 620 130 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M11 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two bias units, 0.5 uA} 640 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l65 lab=PBIAS}
C {lab_pin.sym} 620 -270 0 1 {name=l66 lab=LOAD_LOW}
C {lab_pin.sym} 620 -300 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M12 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {l 0.3u to cut hot leakage} 640 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 1 {name=l68 lab=LOAD_LOW}
C {lab_pin.sym} 580 -200 0 0 {name=l69 lab=EN_N}
C {lab_pin.sym} 620 -170 0 1 {name=l70 lab=SECOND}
C {lab_pin.sym} 620 -200 0 1 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M13 l=2u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {six bias units, 1.5 uA} 840 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l73 lab=PBIAS}
C {lab_pin.sym} 820 -270 0 1 {name=l74 lab=LOAD_HIGH}
C {lab_pin.sym} 820 -300 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M14 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {l 0.3u to cut hot leakage} 840 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l76 lab=LOAD_HIGH}
C {lab_pin.sym} 780 -200 0 0 {name=l77 lab=HIGH_N}
C {lab_pin.sym} 820 -170 0 1 {name=l78 lab=SECOND}
C {lab_pin.sym} 820 -200 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls the output low while disabled} 1040 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l81 lab=EN}
C {lab_pin.sym} 1020 -170 0 1 {name=l82 lab=SECOND}
C {lab_pin.sym} 1020 -200 0 1 {name=l83 lab=VDD}

T {output inverter} 860 -60 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=l90 lab=SECOND}
C {lab_pin.sym} 940 0 0 1 {name=l91 lab=OUT}
