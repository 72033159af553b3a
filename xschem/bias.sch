v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -340 0 0 {name=p3 lab=IREF}
C {ipin.sym} 40 -310 0 0 {name=p4 lab=ENA}
C {ipin.sym} 40 -280 0 0 {name=p5 lab=ENA_B}
C {ipin.sym} 40 -250 0 0 {name=p6 lab=RNG_B}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=IBM}
C {iopin.sym} 40 -190 0 0 {name=p8 lab=IBA}
C {iopin.sym} 40 -160 0 0 {name=p9 lab=ICAS}
C {iopin.sym} 40 -130 0 0 {name=p10 lab=ICLP}
C {iopin.sym} 40 -100 0 0 {name=p11 lab=IPRE}
T {REFERENCE} 200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MREF l=2u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {IREF diode, 250 nA in seven 2u/2u fingers: its drain sits at 0.16 V, and DIBL at L = 2u makes each output finger at 0.6 V carry 50 nA; it stays biased in power-down so the wake is charge sharing only} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MPASS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l5 lab=ENA}
C {lab_pin.sym} 720 -30 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=NG}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {gate line pass, no DC current} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNGD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l9 lab=ENA_B}
C {lab_pin.sym} 1220 -30 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=VSS}
T {nMOS gate line to VSS in power-down} 1260 -20 0 0 0.2 0.2 {}
T {nMOS SINKS (equal 2u/2u fingers, because narrow-width effects skew ratios of unequal fingers in weak inversion)} 200 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MCAS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l13 lab=NG}
C {lab_pin.sym} 220 170 0 0 {name=l14 lab=ICAS}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
T {ICAS 50 nA for VBC, one unit} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MCLP l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l17 lab=NG}
C {lab_pin.sym} 720 170 0 0 {name=l18 lab=ICLP}
C {lab_pin.sym} 720 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 720 200 0 0 {name=l20 lab=VSS}
T {ICLP 100 nA, the clamp threshold (T1 at 2.5 uA over 25), two units} 760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MPRE l=2u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l21 lab=NG}
C {lab_pin.sym} 1220 170 0 0 {name=l22 lab=IPRE}
C {lab_pin.sym} 1220 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l24 lab=VSS}
T {IPRE 2.4 uA, four times the mid-scale current of T1 into the replica, 48 units} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MFEED l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l25 lab=NG}
C {lab_pin.sym} 1720 170 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 1720 230 0 0 {name=l27 lab=NFEED}
C {lab_pin.sym} 1720 200 0 0 {name=l28 lab=VSS}
T {200 nA into the pMOS diode, four units} 1760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MFSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l53 lab=ENA}
C {lab_pin.sym} 2220 170 0 0 {name=l54 lab=NFEED}
C {lab_pin.sym} 2220 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l56 lab=VSS}
T {feed switch, off in power-down: MFEED alone leaks about 42 nA at ff_hot with PG at VDD, the stack 0.4 nA} 2260 180 0 0 0.2 0.2 {}
T {pMOS SOURCES} 200 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPDIO l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l29 lab=PG}
C {lab_pin.sym} 220 370 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 220 430 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 220 400 0 0 {name=l32 lab=VDD}
T {pMOS diode, 200 nA in five fingers, one more than the ratio for the same DIBL reason} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPGU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l33 lab=ENA}
C {lab_pin.sym} 720 370 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 720 430 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 720 400 0 0 {name=l36 lab=VDD}
T {pMOS gate line to VDD in power-down} 760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MBM l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l37 lab=PG}
C {lab_pin.sym} 1220 370 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=IBM}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=VDD}
T {ota_main tail reference 100 nA, two units} 1260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MBMN l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l41 lab=PG}
C {lab_pin.sym} 1720 370 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1720 430 0 0 {name=l43 lab=NBMN}
C {lab_pin.sym} 1720 400 0 0 {name=l44 lab=VDD}
T {second 100 nA for the narrow range, which halves the loop's feedback factor} 1760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 550 0 0 {name=MRSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 550 0 0 {name=l45 lab=RNG_B}
C {lab_pin.sym} 1720 520 0 0 {name=l46 lab=NBMN}
C {lab_pin.sym} 1720 580 0 0 {name=l47 lab=IBM}
C {lab_pin.sym} 1720 550 0 0 {name=l48 lab=VDD}
T {range switch, on while RNG_B is low} 1760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 550 0 0 {name=MBA l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 550 0 0 {name=l49 lab=PG}
C {lab_pin.sym} 220 520 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 220 580 0 0 {name=l51 lab=IBA}
C {lab_pin.sym} 220 550 0 0 {name=l52 lab=VDD}
T {ota_aux reference 100 nA, two units} 260 530 0 0 0.2 0.2 {}
