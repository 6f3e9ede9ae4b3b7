v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=NBIAS}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=PBIAS}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VR}
C {opin.sym} -400 -20 0 0 {name=p8 lab=ICH}
C {opin.sym} -400 20 0 0 {name=p9 lab=IT1}
C {opin.sym} -400 60 0 0 {name=p10 lab=IT2}
C {opin.sym} -400 100 0 0 {name=p11 lab=IT3}
C {opin.sym} -400 140 0 0 {name=p12 lab=IT4}
C {opin.sym} -400 180 0 0 {name=p13 lab=DRIVE}
T {ota} -20 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=ML1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small load, so its mirror pole stays far above the loop's crossover} 40 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=load}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=load}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=ML2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches ML1} 280 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 260 -300 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -300 0 0 {name=l7 lab=load}
C {lab_pin.sym} 260 -270 0 1 {name=l8 lab=DRIVE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MI1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide pair in weak inversion for gm} 40 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=load}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=VR}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=source1}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -160 0 0 {name=MI2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MI1} 280 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -190 0 1 {name=l13 lab=DRIVE}
C {lab_pin.sym} 220 -160 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 260 -130 0 1 {name=l15 lab=source2}
C {lab_pin.sym} 260 -160 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -40 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail switch} 160 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -70 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 100 -40 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 140 -10 0 1 {name=l19 lab=sink}
C {lab_pin.sym} 140 -40 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MT1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nbias unit} 40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 50 0 1 {name=l21 lab=sink}
C {lab_pin.sym} -20 80 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 20 110 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 80 0 0 {name=MT2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nbias unit, tail 0.5 uA} 280 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 50 0 1 {name=l25 lab=sink}
C {lab_pin.sym} 220 80 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 260 110 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 260 80 0 1 {name=l28 lab=VSS}
T {cascode bias} 480 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MC2 l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets 0.15 V to 0.29 V across the pass device, so it and its cascode stay saturated at 1.08 V} 540 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -330 0 1 {name=l29 lab=diodeTop}
C {lab_pin.sym} 520 -300 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l31 lab=cascode}
C {lab_pin.sym} 520 -270 0 1 {name=l32 lab=cascode}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=MEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens the diode while disabled, when MOFF2 holds the cascode gate at VSS} 540 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 480 -160 0 0 {name=l34 lab=enableBar}
C {lab_pin.sym} 520 -130 0 1 {name=l35 lab=diodeTop}
C {lab_pin.sym} 520 -160 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=MC1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nbias unit, off with NBIAS while disabled} 540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -70 0 1 {name=l37 lab=cascode}
C {lab_pin.sym} 480 -40 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 520 -10 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 -40 0 1 {name=l40 lab=VSS}
T {pass and charging mirror, pmos units of w 8u l 2u} 780 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPA l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units} 840 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l43 lab=DRIVE}
C {lab_pin.sym} 820 -270 0 1 {name=l44 lab=passdrain}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=MPC l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide cascode, small vds in weak inversion} 840 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -190 0 1 {name=l45 lab=passdrain}
C {lab_pin.sym} 780 -160 0 0 {name=l46 lab=cascode}
C {lab_pin.sym} 820 -130 0 1 {name=l47 lab=VR}
C {lab_pin.sym} 820 -160 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MMA l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPA} 1140 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1120 -300 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l51 lab=DRIVE}
C {lab_pin.sym} 1120 -270 0 1 {name=l52 lab=mirrordrain}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=MMC l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPC} 1140 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -190 0 1 {name=l53 lab=mirrordrain}
C {lab_pin.sym} 1080 -160 0 0 {name=l54 lab=cascode}
C {lab_pin.sym} 1120 -130 0 1 {name=l55 lab=ICH}
C {lab_pin.sym} 1120 -160 0 1 {name=l56 lab=VDD}
T {integrator tails, each 9/32 of the pass device (0.9 uA)} 780 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 140 0 0 {name=MIT1 l=2u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 820 140 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 780 140 0 0 {name=l59 lab=DRIVE}
C {lab_pin.sym} 820 170 0 1 {name=l60 lab=IT1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 140 0 0 {name=MIT2 l=2u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1020 140 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 980 140 0 0 {name=l63 lab=DRIVE}
C {lab_pin.sym} 1020 170 0 1 {name=l64 lab=IT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 0 0 {name=MIT3 l=2u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1220 140 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1180 140 0 0 {name=l67 lab=DRIVE}
C {lab_pin.sym} 1220 170 0 1 {name=l68 lab=IT3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 140 0 0 {name=MIT4 l=2u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1420 140 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1380 140 0 0 {name=l71 lab=DRIVE}
C {lab_pin.sym} 1420 170 0 1 {name=l72 lab=IT4}
T {enable} 1380 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MOFF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drive to VDD while disabled} 1440 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -330 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1420 -300 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 1420 -270 0 1 {name=l76 lab=DRIVE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 0 {name=MOFF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode gate to VSS while disabled, so the cascodes conduct as soon as the pass device does;
from VDD the 1 pF gate took microseconds to come down and VR overshot to 1.1 V} 1440 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -190 0 1 {name=l77 lab=cascode}
C {lab_pin.sym} 1420 -160 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1380 -160 0 0 {name=l79 lab=enableBar}
C {lab_pin.sym} 1420 -130 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MINVP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter} 1740 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -330 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1720 -300 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1680 -300 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 1720 -270 0 1 {name=l84 lab=enableBar}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -160 0 0 {name=MINVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -190 0 1 {name=l85 lab=enableBar}
C {lab_pin.sym} 1720 -160 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1680 -160 0 0 {name=l87 lab=EN}
C {lab_pin.sym} 1720 -130 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 300 0 0 {name=CREF model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF on VREF, with the 10 kohm source a 20 ns filter against switching kicks} -280 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 270 0 0 {name=lref1 lab=VREF}
C {lab_pin.sym} -300 330 0 0 {name=lref2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=CCASCODE model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the shared cascode gate, else each ICH step kicks the VR branch through MMC} -80 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 270 0 0 {name=lref3 lab=VDD}
C {lab_pin.sym} -100 330 0 0 {name=lref4 lab=cascode}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=RS1 w=0.5e-6 l=226e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=lref5 lab=source1}
C {lab_pin.sym} 100 330 0 0 {name=lref6 lab=tail}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=RS2 w=0.5e-6 l=226e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 270 0 0 {name=lref7 lab=source2}
C {lab_pin.sym} 240 330 0 0 {name=lref8 lab=tail}
T {about 150 kohm, gm R near 1: halves the OTA's gain-bandwidth and keeps its slew} 120 360 0 0 0.2 0.2 {}
