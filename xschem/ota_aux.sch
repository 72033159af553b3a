v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ENA}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ENA_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNB l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {IB diode, 100 nA, long L for matching} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MNR l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 230 400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 270 430 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 270 400 0 1 {name=l8 lab=VSS}
T {60 nA to the pMOS reference, short L so PB falls fast on wake} 310 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 270 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 270 0 0 1 {name=l12 lab=VDD}
T {pMOS reference diode, small gate area on PB} 310 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPC l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l13 lab=VBC}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 520 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=VDD}
T {30 nA for the cascode bias, VBC rises fast on wake} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MNK1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l17 lab=VBC}
C {lab_pin.sym} 480 250 0 0 {name=l18 lab=VBC}
C {lab_pin.sym} 520 280 0 1 {name=l19 lab=cas_mid}
C {lab_pin.sym} 520 250 0 1 {name=l20 lab=VSS}
T {cascode copy at equal current density} 560 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MNK2 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l21 lab=cas_mid}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=cas_mid}
C {lab_pin.sym} 520 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l24 lab=VSS}
T {W/L of 1/40 holds F1/F2 near 0.2 V with little gate area} 560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPT l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 820 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VDD}
T {tail, 200 nA, short L for a small PB load} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 150 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 180 0 1 {name=l29 lab=F1}
C {lab_pin.sym} 730 150 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 770 120 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 770 150 0 1 {name=l32 lab=TAIL}
T {input pair, small gate area keeps fT far above crossover} 810 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 150 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 180 0 1 {name=l33 lab=F2}
C {lab_pin.sym} 930 150 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 970 120 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 970 150 0 1 {name=l36 lab=TAIL}
T {input pair, small gate area keeps fT far above crossover} 1010 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=MNF1 l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l37 lab=F1}
C {lab_pin.sym} 730 400 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 770 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 770 400 0 1 {name=l40 lab=VSS}
T {folding sink, 240 nA, long L for low gm} 810 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 400 0 0 {name=MNF2 l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 370 0 1 {name=l41 lab=F2}
C {lab_pin.sym} 930 400 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 970 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 970 400 0 1 {name=l44 lab=VSS}
T {folding sink, 240 nA, long L for low gm} 1010 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNC1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=D1}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=VBC}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=F1}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VSS}
T {cascode, 135 nA, gm keeps the F2 pole high} 1260 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNC2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l49 lab=O1}
C {lab_pin.sym} 1380 300 0 0 {name=l50 lab=VBC}
C {lab_pin.sym} 1420 330 0 1 {name=l51 lab=F2}
C {lab_pin.sym} 1420 300 0 1 {name=l52 lab=VSS}
T {cascode, 135 nA, gm keeps the F2 pole high} 1460 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPL1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l53 lab=D1}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=D1}
C {lab_pin.sym} 1220 -30 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=VDD}
T {load mirror, 135 nA, short L for a high D1 pole} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPL2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l57 lab=O1}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=D1}
C {lab_pin.sym} 1420 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VDD}
T {load mirror, 135 nA, short L for a high D1 pole} 1460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPO l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 1680 0 0 0 {name=l62 lab=O1}
C {lab_pin.sym} 1720 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=l64 lab=VDD}
T {pull-up, small gate for a light O1 node} 1760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MNO l=4u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 1680 400 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 1720 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1720 400 0 1 {name=l68 lab=VSS}
T {output sink, 245 nA, sets gm2 in narrow} 1760 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 300 0 0 {name=CC model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l71 lab=F2}
C {lab_pin.sym} 1900 330 0 1 {name=l72 lab=OUT}
T {about 75 fF into the cascode source, sets GBW and PM as follower} 1920 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l73 lab=PB}
C {lab_pin.sym} 2180 0 0 0 {name=l74 lab=ENA}
C {lab_pin.sym} 2220 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l76 lab=VDD}
T {power-down, min size} 2260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l77 lab=D1}
C {lab_pin.sym} 2380 0 0 0 {name=l78 lab=ENA}
C {lab_pin.sym} 2420 -30 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l80 lab=VDD}
T {power-down, min size} 2460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l81 lab=O1}
C {lab_pin.sym} 2580 0 0 0 {name=l82 lab=ENA}
C {lab_pin.sym} 2620 -30 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2620 0 0 1 {name=l84 lab=VDD}
T {power-down, min size} 2660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l85 lab=IB}
C {lab_pin.sym} 2180 400 0 0 {name=l86 lab=ENA_B}
C {lab_pin.sym} 2220 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2220 400 0 1 {name=l88 lab=VSS}
T {power-down, min size} 2260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l89 lab=VBC}
C {lab_pin.sym} 2380 400 0 0 {name=l90 lab=ENA_B}
C {lab_pin.sym} 2420 430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l92 lab=VSS}
T {power-down, min size} 2460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 2580 400 0 0 {name=l94 lab=ENA_B}
C {lab_pin.sym} 2620 430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2620 400 0 1 {name=l96 lab=VSS}
T {OUT to VSS in power-down} 2660 440 0 0 0.15 0.15 {}
