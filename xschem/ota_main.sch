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
C {ipin.sym} -400 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ENA}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ENA_B}
T {BIAS} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB2 l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VBP}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {pMOS unit, 25 nA, L=32u keeps the fold sources quiet in offset} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB4 l=32u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=VBPC}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=VBPC}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {half width of a unit: 0.15 V across M3, M4} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB5 l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=VBNC}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=VDD}
T {pMOS unit into VBNC} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB8 l=40u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=VREF}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VREF}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {1u/40u drops 0.55 V at 25 nA, so steering starts near mid-rail and tracks VDD} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MB0A l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 20 720 0 1 {name=l18 lab=IB}
C {lab_pin.sym} 20 780 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l20 lab=VSS}
T {IB diode, four nMOS units of 25 nA} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MB0B l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 320 720 0 1 {name=l22 lab=IB}
C {lab_pin.sym} 320 780 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=l24 lab=VSS}
T {IB diode unit} 340 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MB0C l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 620 720 0 1 {name=l26 lab=IB}
C {lab_pin.sym} 620 780 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l28 lab=VSS}
T {IB diode unit} 640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MB0D l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 750 0 0 {name=l29 lab=IB}
C {lab_pin.sym} 920 720 0 1 {name=l30 lab=IB}
C {lab_pin.sym} 920 780 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l32 lab=VSS}
T {IB diode unit} 940 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MB1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l33 lab=IB}
C {lab_pin.sym} 20 970 0 1 {name=l34 lab=VBP}
C {lab_pin.sym} 20 1030 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l36 lab=VSS}
T {nMOS unit into VBP} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MB3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l37 lab=IB}
C {lab_pin.sym} 320 970 0 1 {name=l38 lab=VBPC}
C {lab_pin.sym} 320 1030 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l40 lab=VSS}
T {nMOS unit into VBPC} 340 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MB6 l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l41 lab=VBNC}
C {lab_pin.sym} 620 970 0 1 {name=l42 lab=VBNC}
C {lab_pin.sym} 620 1030 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l44 lab=VSS}
T {1u/40u puts NF1, NF2 near 0.1 V, so M7, M8 stay saturated under O1} 640 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MB7 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l45 lab=IB}
C {lab_pin.sym} 920 970 0 1 {name=l46 lab=VREF}
C {lab_pin.sym} 920 1030 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l48 lab=VSS}
T {nMOS unit into VREF} 940 930 0 0 0.2 0.2 {}
T {INPUT PAIRS AND TAIL STEERING} 1500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MT l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 1520 -30 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l51 lab=TP}
C {lab_pin.sym} 1520 0 0 1 {name=l52 lab=VDD}
T {tail, one unit: 25 nA gives gm near 0.5 uS in weak inversion} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=MP1 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 250 0 0 {name=l53 lab=INP}
C {lab_pin.sym} 2420 220 0 1 {name=l54 lab=TP}
C {lab_pin.sym} 2420 280 0 1 {name=l55 lab=NF1}
C {lab_pin.sym} 2420 250 0 1 {name=l56 lab=TP}
T {64 um2 for offset, wide for weak inversion down to 0.05 V input} 2440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 250 0 0 {name=MP2 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 250 0 0 {name=l57 lab=INN}
C {lab_pin.sym} 2720 220 0 1 {name=l58 lab=TP}
C {lab_pin.sym} 2720 280 0 1 {name=l59 lab=NF2}
C {lab_pin.sym} 2720 250 0 1 {name=l60 lab=TP}
T {matches MP1} 2740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 250 0 0 {name=MSW l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 250 0 0 {name=l61 lab=VREF}
C {lab_pin.sym} 3020 220 0 1 {name=l62 lab=TP}
C {lab_pin.sym} 3020 280 0 1 {name=l63 lab=NS}
C {lab_pin.sym} 3020 250 0 1 {name=l64 lab=TP}
T {same size as MP1, so the tail splits evenly when the input sits at VREF} 3040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MN1 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=l65 lab=INP}
C {lab_pin.sym} 2420 470 0 1 {name=l66 lab=PF1}
C {lab_pin.sym} 2420 530 0 1 {name=l67 lab=TN}
C {lab_pin.sym} 2420 500 0 1 {name=l68 lab=VSS}
T {64 um2 for offset, wide for weak inversion} 2440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=MN2 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 500 0 0 {name=l69 lab=INN}
C {lab_pin.sym} 2720 470 0 1 {name=l70 lab=PF2}
C {lab_pin.sym} 2720 530 0 1 {name=l71 lab=TN}
C {lab_pin.sym} 2720 500 0 1 {name=l72 lab=VSS}
T {matches MN1} 2740 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 750 0 0 {name=MS1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 750 0 0 {name=l73 lab=NS}
C {lab_pin.sym} 3020 720 0 1 {name=l74 lab=NS}
C {lab_pin.sym} 3020 780 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 3020 750 0 1 {name=l76 lab=VSS}
T {steering mirror 1:1, nMOS unit} 3040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 750 0 0 {name=MS2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 750 0 0 {name=l77 lab=NS}
C {lab_pin.sym} 2720 720 0 1 {name=l78 lab=TN}
C {lab_pin.sym} 2720 780 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2720 750 0 1 {name=l80 lab=VSS}
T {nMOS pair tail, nMOS unit} 2740 680 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 1800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M3 l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l81 lab=VBP}
C {lab_pin.sym} 1820 -30 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l83 lab=PF1}
C {lab_pin.sym} 1820 0 0 1 {name=l84 lab=VDD}
T {one pMOS unit, just above the nMOS tail} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M4 l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l85 lab=VBP}
C {lab_pin.sym} 2120 -30 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l87 lab=PF2}
C {lab_pin.sym} 2120 0 0 1 {name=l88 lab=VDD}
T {matches M3} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=l89 lab=VBPC}
C {lab_pin.sym} 1820 220 0 1 {name=l90 lab=PF1}
C {lab_pin.sym} 1820 280 0 1 {name=l91 lab=O1}
C {lab_pin.sym} 1820 250 0 1 {name=l92 lab=VDD}
T {pMOS cascode, gm/gds above 500 at L=4u} 1840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 250 0 0 {name=l93 lab=VBPC}
C {lab_pin.sym} 2120 220 0 1 {name=l94 lab=PF2}
C {lab_pin.sym} 2120 280 0 1 {name=l95 lab=OUT}
C {lab_pin.sym} 2120 250 0 1 {name=l96 lab=VDD}
T {matches M5} 2140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M7 l=16u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=l97 lab=VBNC}
C {lab_pin.sym} 1820 470 0 1 {name=l98 lab=O1}
C {lab_pin.sym} 1820 530 0 1 {name=l99 lab=NF1}
C {lab_pin.sym} 1820 500 0 1 {name=l100 lab=VSS}
T {nMOS cascode, L=16u because nMOS gm/gds stays below 70} 1840 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=M8 l=16u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=l101 lab=VBNC}
C {lab_pin.sym} 2120 470 0 1 {name=l102 lab=OUT}
C {lab_pin.sym} 2120 530 0 1 {name=l103 lab=NF2}
C {lab_pin.sym} 2120 500 0 1 {name=l104 lab=VSS}
T {matches M7} 2140 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=M9 l=80u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l105 lab=O1}
C {lab_pin.sym} 1820 720 0 1 {name=l106 lab=NF1}
C {lab_pin.sym} 1820 780 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1820 750 0 1 {name=l108 lab=VSS}
T {160 um2 for offset, W/L of 1/40 lifts O1 to about 0.23 V} 1840 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=M10 l=80u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 750 0 0 {name=l109 lab=O1}
C {lab_pin.sym} 2120 720 0 1 {name=l110 lab=NF2}
C {lab_pin.sym} 2120 780 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 750 0 1 {name=l112 lab=VSS}
T {matches M9} 2140 680 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1250 0 0 {name=l113 lab=ENA}
C {lab_pin.sym} 20 1220 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 20 1280 0 1 {name=l115 lab=VBP}
C {lab_pin.sym} 20 1250 0 1 {name=l116 lab=VDD}
T {minimum switch} 40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=l117 lab=ENA}
C {lab_pin.sym} 320 1220 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 320 1280 0 1 {name=l119 lab=VBPC}
C {lab_pin.sym} 320 1250 0 1 {name=l120 lab=VDD}
T {minimum switch} 340 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1250 0 0 {name=l121 lab=ENA}
C {lab_pin.sym} 620 1220 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 620 1280 0 1 {name=l123 lab=VREF}
C {lab_pin.sym} 620 1250 0 1 {name=l124 lab=VDD}
T {minimum switch} 640 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l125 lab=ENA_B}
C {lab_pin.sym} 920 1220 0 1 {name=l126 lab=IB}
C {lab_pin.sym} 920 1280 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 920 1250 0 1 {name=l128 lab=VSS}
T {minimum switch} 940 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l129 lab=ENA_B}
C {lab_pin.sym} 1220 1220 0 1 {name=l130 lab=VBNC}
C {lab_pin.sym} 1220 1280 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 1250 0 1 {name=l132 lab=VSS}
T {minimum switch} 1240 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1250 0 0 {name=l133 lab=ENA_B}
C {lab_pin.sym} 1520 1220 0 1 {name=l134 lab=NS}
C {lab_pin.sym} 1520 1280 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l136 lab=VSS}
T {minimum switch} 1540 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=MD7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1250 0 0 {name=l137 lab=ENA_B}
C {lab_pin.sym} 1820 1220 0 1 {name=l138 lab=O1}
C {lab_pin.sym} 1820 1280 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1820 1250 0 1 {name=l140 lab=VSS}
T {minimum switch} 1840 1300 0 0 0.2 0.2 {}
