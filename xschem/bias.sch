v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -80 0 0 {name=p4 lab=NBIAS}
C {opin.sym} -400 -40 0 0 {name=p5 lab=PBIAS}
T {beta multiplier} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=2u w=3.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two pmos units, trimmed so one unit sources 0.25 uA at pbias} 40 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=PBIAS}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 l=2u w=3.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP1} 340 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 -200 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l7 lab=PBIAS}
C {lab_pin.sym} 320 -170 0 1 {name=l8 lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two nmos units, so nbias is the unit gate voltage} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=NBIAS}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2 l=8u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4x the w/l of MN1, l 8u to cut its vds pull on the current} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=PBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=source}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 120 0 0 {name=R1 w=0.5e-6 l=115.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 90 0 0 {name=l17 lab=source}
C {lab_pin.sym} 20 150 0 0 {name=l18 lab=degenerate1}
C {sg13g2_pr/rppd.sym} 20 220 0 0 {name=R2 w=0.5e-6 l=115.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=degenerate1}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=degenerate2}
C {sg13g2_pr/rppd.sym} 20 320 0 0 {name=R3 w=0.5e-6 l=115.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=degenerate2}
C {lab_pin.sym} 20 350 0 0 {name=l22 lab=degenerate3}
C {sg13g2_pr/rppd.sym} 20 420 0 0 {name=R4 w=0.5e-6 l=115.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 390 0 0 {name=l23 lab=degenerate3}
C {lab_pin.sym} 20 450 0 0 {name=l24 lab=VSS}
T {4 x 60 kohm, trimmed for 0.25 uA in a unit at 0.6 V drain} 60 260 0 0 0.2 0.2 {}
T {start-up} 580 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MW1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l27 lab=disable}
C {lab_pin.sym} 620 -170 0 1 {name=l28 lab=weak1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MW2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l29 lab=weak1}
C {lab_pin.sym} 620 -100 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l31 lab=disable}
C {lab_pin.sym} 620 -70 0 1 {name=l32 lab=weak2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MW3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=weak2}
C {lab_pin.sym} 620 0 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=disable}
C {lab_pin.sym} 620 30 0 1 {name=l36 lab=kick}
T {three 10u pull-ups in series limit the pull-up to about 0.2 uA} 660 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MN3 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two units, outruns the pull-ups once the core runs} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 90 0 1 {name=l37 lab=kick}
C {lab_pin.sym} 580 120 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 620 150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds kick low while disabled} 640 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 210 0 1 {name=l41 lab=kick}
C {lab_pin.sym} 580 240 0 0 {name=l42 lab=disable}
C {lab_pin.sym} 620 270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 240 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls pbias down from the zero-current state} 940 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l45 lab=PBIAS}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=kick}
C {lab_pin.sym} 920 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l48 lab=VSS}
T {enable} 880 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, only gates to drive} 940 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -230 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 920 -200 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 920 -170 0 1 {name=l50 lab=disable}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MNINV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l61 lab=disable}
C {lab_pin.sym} 880 -100 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 920 -70 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pbias to VDD while disabled} 1240 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 1220 -170 0 1 {name=l54 lab=PBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nbias to VSS while disabled} 1240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l55 lab=NBIAS}
C {lab_pin.sym} 1180 0 0 0 {name=l56 lab=disable}
C {lab_pin.sym} 1220 30 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l58 lab=VSS}
