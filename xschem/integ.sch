v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=NBIAS}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=PBIAS}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=SNA}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=SNB}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=TAP}
C {ipin.sym} -600 -345 0 0 {name=p15 lab=PRESET}
C {ipin.sym} -600 -335 0 0 {name=p16 lab=SENSEB}
C {opin.sym} -600 -330 0 0 {name=p10 lab=VTH}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=IT1}
C {iopin.sym} -600 -270 0 0 {name=p12 lab=IT2}
C {iopin.sym} -600 -240 0 0 {name=p13 lab=IT3}
C {iopin.sym} -600 -210 0 0 {name=p14 lab=IT4}
T {transconductor A: sense A against TAP, tails IT1 and IT2 from iref} -200 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MA1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small gate on the sense node, body on source for headroom} -160 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 0 0 0 {name=l1 lab=SNA}
C {lab_pin.sym} -180 -30 0 1 {name=l2 lab=IT1}
C {lab_pin.sym} -180 0 0 1 {name=l3 lab=IT1}
C {lab_pin.sym} -180 30 0 1 {name=l4 lab=sumX}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MA2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MA1} 240 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=TAP}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=IT2}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=IT2}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=sumY}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RDA1 w=0.5e-6 l=903e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {two halves of 470 kohm: G_M near 2 uS, and a tail runs dry only past 1.5 V, against a 0.38 V span} 20 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -130 0 0 {name=l9 lab=IT1}
C {lab_pin.sym} 0 -70 0 0 {name=l10 lab=degenA}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RDA2 w=0.5e-6 l=903e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l11 lab=degenA}
C {lab_pin.sym} 0 30 0 0 {name=l12 lab=IT2}
T {transconductor B: sense B against TAP, tails IT3 and IT4} -200 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MB1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 300 0 0 {name=l13 lab=SNB}
C {lab_pin.sym} -180 270 0 1 {name=l14 lab=IT3}
C {lab_pin.sym} -180 300 0 1 {name=l15 lab=IT3}
C {lab_pin.sym} -180 330 0 1 {name=l16 lab=sumX}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MB2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l17 lab=TAP}
C {lab_pin.sym} 220 270 0 1 {name=l18 lab=IT4}
C {lab_pin.sym} 220 300 0 1 {name=l19 lab=IT4}
C {lab_pin.sym} 220 330 0 1 {name=l20 lab=sumY}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RDB1 w=0.5e-6 l=903e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=IT3}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=degenB}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RDB2 w=0.5e-6 l=903e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l23 lab=degenB}
C {lab_pin.sym} 0 330 0 0 {name=l24 lab=IT4}
T {summing mirror: both sense sides into sumX, both TAP sides into sumY} -200 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=MN1 l=8u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w/l 2.25: VGS from 0.17 V (ff_hot) to 0.32 V (ss_cold), above 4 kT/q so the mirror stays saturated and below the inputs' drain limit; l 8u for output resistance} -160 640 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 600 0 0 {name=l25 lab=sumX}
C {lab_pin.sym} -180 570 0 1 {name=l26 lab=sumX}
C {lab_pin.sym} -180 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -180 600 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN2 l=8u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MN1} 240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 600 0 0 {name=l29 lab=sumX}
C {lab_pin.sym} 220 570 0 1 {name=l30 lab=sumY}
C {lab_pin.sym} 220 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l32 lab=VSS}
T {second stage and Miller integrating capacitor} 600 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MLOAD l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirrors the replica, so VTH is left alone until the tails run} 840 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=loadReference}
C {lab_pin.sym} 820 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l36 lab=VTH}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MGAIN l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one MN1 finger at its current from MLOAD, so sumY sits at sumX} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 200 0 0 {name=l37 lab=sumY}
C {lab_pin.sym} 820 170 0 1 {name=l38 lab=VTH}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=limit}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MLIMIT l=2u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 NBIAS units: 4 uA, above the standing 1.07 uA plus the Miller current of the sawtooth, yet small enough for the clamp to win} 840 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 400 0 0 {name=l41 lab=NBIAS}
C {lab_pin.sym} 820 370 0 1 {name=l42 lab=limit}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=CINT1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {C_INT 2 pF as two 1 pF units; G_M is 3.7 uS, so tau = 2 C_INT/G_M is 1.1 us and 10 us of settling is 9 tau} 1120 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 70 0 0 {name=l45 lab=sumY}
C {lab_pin.sym} 1100 130 0 0 {name=l46 lab=VTH}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=CINT2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l47 lab=sumY}
C {lab_pin.sym} 1300 130 0 0 {name=l48 lab=VTH}
T {VTH clamp near 0.1 V} 600 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MCB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one PBIAS unit} 840 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 700 0 0 {name=l49 lab=PBIAS}
C {lab_pin.sym} 820 670 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 820 700 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 820 730 0 1 {name=l52 lab=clampGate}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MCD l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow diode, sets the clamp about 0.1 V below its own VGS} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 900 0 0 {name=l53 lab=clampGate}
C {lab_pin.sym} 820 870 0 1 {name=l54 lab=clampGate}
C {lab_pin.sym} 820 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MCLAMP l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide follower, off by some 150 mV in normal operation} 1140 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 800 0 0 {name=l57 lab=clampGate}
C {lab_pin.sym} 1120 770 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1120 830 0 1 {name=l59 lab=VTH}
C {lab_pin.sym} 1120 800 0 1 {name=l60 lab=VSS}
T {for four change-overs: VTH held at PRESET and the summing mirror shorted, so the loop starts balanced} 1500 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preset switch, no DC current from the resistor tap} 1640 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 0 0 0 {name=l61 lab=presetOn}
C {lab_pin.sym} 1620 -30 0 1 {name=l62 lab=VTH}
C {lab_pin.sym} 1620 30 0 1 {name=l63 lab=PRESET}
C {lab_pin.sym} 1620 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l65 lab=started}
C {lab_pin.sym} 1820 -30 0 1 {name=l66 lab=PRESET}
C {lab_pin.sym} 1820 30 0 1 {name=l67 lab=VTH}
C {lab_pin.sym} 1820 0 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MSHORT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l69 lab=presetOn}
C {lab_pin.sym} 1620 170 0 1 {name=l70 lab=sumY}
C {lab_pin.sym} 1620 230 0 1 {name=l71 lab=sumX}
C {lab_pin.sym} 1620 200 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MCR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l73 lab=enB}
C {lab_pin.sym} 1820 170 0 1 {name=l74 lab=clampGate}
C {lab_pin.sym} 1820 230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EN inverter} 1640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 400 0 0 {name=l77 lab=EN}
C {lab_pin.sym} 1620 370 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1620 430 0 1 {name=l79 lab=enB}
C {lab_pin.sym} 1620 400 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l81 lab=EN}
C {lab_pin.sym} 1620 470 0 1 {name=l82 lab=enB}
C {lab_pin.sym} 1620 530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 500 0 1 {name=l84 lab=VSS}
T {second-stage bias, a replica of one summing-mirror finger} 600 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MREPLICA l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one MN1 finger, 1.07 uA, its source on a copy of MLIMIT as MGAIN's is} 840 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -200 0 0 {name=l85 lab=sumX}
C {lab_pin.sym} 820 -230 0 1 {name=l86 lab=loadReference}
C {lab_pin.sym} 820 -170 0 1 {name=l87 lab=replicaLimit}
C {lab_pin.sym} 820 -200 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=MLOADDIODE l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MLOAD} 840 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -350 0 0 {name=l89 lab=loadReference}
C {lab_pin.sym} 820 -380 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 820 -350 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 820 -320 0 1 {name=l92 lab=loadReference}
T {mirror short, sumY held at the operating point} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 300 0 0 {name=xstarted VDD=VDD VSS=VSS prefix=sg13g2_ }
T {set on the fourth SENSEB edge, cleared while EN is low, so the bias and I_C have settled} 2020 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2010 280 0 0 {name=l93 lab=countTwoB}
C {lab_pin.sym} 2010 300 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 2010 320 0 0 {name=l95 lab=EN}
C {lab_pin.sym} 2190 280 0 1 {name=l96 lab=started}
C {lab_pin.sym} 2190 300 0 1 {name=l97 lab=presetOn}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 500 0 0 {name=xcountOne VDD=VDD VSS=VSS prefix=sg13g2_ }
T {ripple counter of SENSEB edges} 2020 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2010 480 0 0 {name=l98 lab=countClock}
C {lab_pin.sym} 2010 500 0 0 {name=l99 lab=countOneB}
C {lab_pin.sym} 2010 520 0 0 {name=l100 lab=EN}
C {lab_pin.sym} 2190 480 0 1 {name=l101 lab=countOne}
C {lab_pin.sym} 2190 500 0 1 {name=l102 lab=countOneB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 700 0 0 {name=xcountTwo VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2010 680 0 0 {name=l103 lab=countOneB}
C {lab_pin.sym} 2010 700 0 0 {name=l104 lab=countTwoB}
C {lab_pin.sym} 2010 720 0 0 {name=l105 lab=EN}
C {lab_pin.sym} 2190 680 0 1 {name=l106 lab=countTwo}
C {lab_pin.sym} 2190 700 0 1 {name=l107 lab=countTwoB}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2100 900 0 0 {name=xcountGate VDD=VDD VSS=VSS prefix=sg13g2_ }
T {counter clock stops once the preset is released, so the flops are quiet in steady state} 2020 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 880 0 0 {name=l200 lab=SENSEB}
C {lab_pin.sym} 2040 920 0 0 {name=l201 lab=presetOn}
C {lab_pin.sym} 2160 900 0 1 {name=l202 lab=countClock}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MLIMITR l=2u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MLIMIT under the replica, so both second-stage sources sit at the same voltage} 1040 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -200 0 0 {name=l203 lab=NBIAS}
C {lab_pin.sym} 1020 -230 0 1 {name=l204 lab=replicaLimit}
C {lab_pin.sym} 1020 -170 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l206 lab=VSS}
