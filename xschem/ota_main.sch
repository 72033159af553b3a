v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by flow/ota_main_schematic.py from flow/ota_main_sizes.json} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ENA}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ENA_B}
T {BIAS} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0A l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IB diode, four nMOS units of 25 nA} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MB0B l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 0 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 470 -30 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 470 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=VSS}
T {IB diode unit} 490 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MB0C l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=VSS}
T {IB diode unit} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 0 0 0 {name=MB0D l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 0 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 1370 -30 0 1 {name=l14 lab=IB}
C {lab_pin.sym} 1370 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1370 0 0 1 {name=l16 lab=VSS}
T {IB diode unit} 1390 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MB1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 1820 -30 0 1 {name=l18 lab=VBP}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=VSS}
T {nMOS unit into VBP} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=MB2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 0 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 2270 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 2270 30 0 1 {name=l23 lab=VBP}
C {lab_pin.sym} 2270 0 0 1 {name=l24 lab=VDD}
T {VBP diode, pMOS unit} 2290 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MB3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 2720 -30 0 1 {name=l26 lab=VBPC}
C {lab_pin.sym} 2720 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l28 lab=VSS}
T {nMOS unit into VBPC} 2740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 0 0 0 {name=MB4 l=32u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 0 0 0 {name=l29 lab=VBPC}
C {lab_pin.sym} 3170 -30 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 3170 30 0 1 {name=l31 lab=SB4}
C {lab_pin.sym} 3170 0 0 1 {name=l32 lab=VDD}
T {half width of a unit: about 0.12 V across M3, M4} 3190 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MB5 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=VBNC}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
T {pMOS unit into VBNC} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MB6 l=30u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 300 0 0 {name=l37 lab=VBNC}
C {lab_pin.sym} 470 270 0 1 {name=l38 lab=VBNC}
C {lab_pin.sym} 470 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 470 300 0 1 {name=l40 lab=VSS}
T {W/L of 1/120 lifts NF1, NF2 to about 0.17 V, so M9, M10 stay saturated; short for a small VBNC line} 490 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MB7 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l41 lab=IB}
C {lab_pin.sym} 920 270 0 1 {name=l42 lab=VREF}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=VSS}
T {nMOS unit into VREF} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 300 0 0 {name=MB8 l=40u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 300 0 0 {name=l45 lab=VREF}
C {lab_pin.sym} 1370 270 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1370 330 0 1 {name=l47 lab=SB8}
C {lab_pin.sym} 1370 300 0 1 {name=l48 lab=VDD}
T {1u/40u drops 0.55 V at 25 nA, so steering starts near mid-rail and tracks VDD} 1390 230 0 0 0.2 0.2 {}
T {WAKE KICKS} 0 730 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 850 0 0 {name=RKA w=1.4e-6 l=28e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 820 0 1 {name=l49 lab=ENA}
C {lab_pin.sym} 0 880 0 1 {name=l50 lab=KA}
T {about 30 kOhm: the kicks lag ENA by a few ns, so in power-down they act after the output switch has opened} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 450 850 0 0 {name=RKB w=1.4e-6 l=28e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 820 0 1 {name=l51 lab=ENA_B}
C {lab_pin.sym} 450 880 0 1 {name=l52 lab=KB}
T {as RKA, for ENA_B} 490 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 850 0 0 {name=CKI model=cap_cmim w=12.5u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 900 820 0 1 {name=l53 lab=KA}
C {lab_pin.sym} 900 880 0 1 {name=l54 lab=IB}
T {0.15 pF from ENA lifts the IB line to its level at wake, a little above, from where the IB diode settles fast} 940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 850 0 0 {name=CKP model=cap_cmim w=15.1u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 820 0 1 {name=l55 lab=KB}
C {lab_pin.sym} 1350 880 0 1 {name=l56 lab=VBP}
T {0.18 pF from ENA_B takes VBP to about its level at wake, on the fast side of the VBP diode, so the tails and the booster carry their current when the loop starts to slew} 1390 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 850 0 0 {name=CKN model=cap_cmim w=15.1u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 820 0 1 {name=l57 lab=KA}
C {lab_pin.sym} 1800 880 0 1 {name=l58 lab=VBNC}
T {0.18 pF from ENA lifts VBNC above its level at wake, from where the VBNC diode settles fast} 1840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 850 0 0 {name=CKO model=cap_cmim w=12u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2250 820 0 1 {name=l59 lab=KB}
C {lab_pin.sym} 2250 880 0 1 {name=l60 lab=O1}
T {0.14 pF from ENA_B takes O1 down from VDD at wake, to near the threshold of M3, M4, where their gate capacitance stops the kick} 2290 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 850 0 0 {name=CKC model=cap_cmim w=16u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 820 0 1 {name=l61 lab=KB}
C {lab_pin.sym} 2700 880 0 1 {name=l62 lab=VBPC}
T {0.19 pF from ENA_B takes VBPC down from VDD at wake, to a little above its level, whatever the length of the power-down} 2740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3150 850 0 0 {name=CKR model=cap_cmim w=20u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 3150 820 0 1 {name=l63 lab=KB}
C {lab_pin.sym} 3150 880 0 1 {name=l64 lab=VREF}
T {0.24 pF from ENA_B takes VREF down from VDD at wake, as CKC} 3190 780 0 0 0.2 0.2 {}
T {INPUT PAIRS AND TAIL STEERING} 0 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MT l=8u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l65 lab=VBP}
C {lab_pin.sym} 20 1370 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 1430 0 1 {name=l67 lab=TP}
C {lab_pin.sym} 20 1400 0 1 {name=l68 lab=VDD}
T {tail, 1.5 units: gm near 0.7 uS in weak inversion} 40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1400 0 0 {name=MP1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 1400 0 0 {name=l69 lab=INP}
C {lab_pin.sym} 470 1370 0 1 {name=l70 lab=TP}
C {lab_pin.sym} 470 1430 0 1 {name=l71 lab=NF1}
C {lab_pin.sym} 470 1400 0 1 {name=l72 lab=VDD}
T {64 um2 for offset, W/L of 1 raises VSG so the pair stays saturated at 0.05 V input; bulk at VDD, so the gate-to-bulk capacitance of the off pair does not load TP} 490 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MP2 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1400 0 0 {name=l73 lab=INN}
C {lab_pin.sym} 920 1370 0 1 {name=l74 lab=TP}
C {lab_pin.sym} 920 1430 0 1 {name=l75 lab=NF2}
C {lab_pin.sym} 920 1400 0 1 {name=l76 lab=VDD}
T {matches MP1} 940 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1400 0 0 {name=MSW l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 1400 0 0 {name=l77 lab=VREF}
C {lab_pin.sym} 1370 1370 0 1 {name=l78 lab=TP}
C {lab_pin.sym} 1370 1430 0 1 {name=l79 lab=NS}
C {lab_pin.sym} 1370 1400 0 1 {name=l80 lab=VDD}
T {same size as MP1, so the tail splits evenly when the input sits at VREF; bulk at VDD as MP1} 1390 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MN1 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1400 0 0 {name=l81 lab=INP}
C {lab_pin.sym} 1820 1370 0 1 {name=l82 lab=PF1}
C {lab_pin.sym} 1820 1430 0 1 {name=l83 lab=TN}
C {lab_pin.sym} 1820 1400 0 1 {name=l84 lab=VSS}
T {64 um2 for offset, W/L of 1/4 raises VGS so the pair stays saturated at VDD - 0.05 V input} 1840 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1400 0 0 {name=MN2 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 1400 0 0 {name=l85 lab=INN}
C {lab_pin.sym} 2270 1370 0 1 {name=l86 lab=PF2}
C {lab_pin.sym} 2270 1430 0 1 {name=l87 lab=TN}
C {lab_pin.sym} 2270 1400 0 1 {name=l88 lab=VSS}
T {matches MN1} 2290 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1400 0 0 {name=MS1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1400 0 0 {name=l89 lab=NS}
C {lab_pin.sym} 2720 1370 0 1 {name=l90 lab=NS}
C {lab_pin.sym} 2720 1430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2720 1400 0 1 {name=l92 lab=VSS}
T {steering mirror input, nMOS unit} 2740 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 1400 0 0 {name=MS2 l=8u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 1400 0 0 {name=l93 lab=NS}
C {lab_pin.sym} 3170 1370 0 1 {name=l94 lab=TN}
C {lab_pin.sym} 3170 1430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3170 1400 0 1 {name=l96 lab=VSS}
T {nMOS tail at 0.8 of the steered current evens gm with the pMOS pair} 3190 1330 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 0 1830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1950 0 0 {name=M3 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1950 0 0 {name=l97 lab=O1}
C {lab_pin.sym} 20 1920 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 20 1980 0 1 {name=l99 lab=PF1}
C {lab_pin.sym} 20 1950 0 1 {name=l100 lab=VDD}
T {pMOS mirror, 64 um2 for offset, W/L of 1 keeps it saturated at 0.1 V} 40 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1950 0 0 {name=M4 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 1950 0 0 {name=l101 lab=O1}
C {lab_pin.sym} 470 1920 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 470 1980 0 1 {name=l103 lab=PF2}
C {lab_pin.sym} 470 1950 0 1 {name=l104 lab=VDD}
T {matches M3} 490 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1950 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1950 0 0 {name=l105 lab=VBPC}
C {lab_pin.sym} 920 1920 0 1 {name=l106 lab=PF1}
C {lab_pin.sym} 920 1980 0 1 {name=l107 lab=O1}
C {lab_pin.sym} 920 1950 0 1 {name=l108 lab=VDD}
T {pMOS cascode, gm/gds above 500 at L=4u} 940 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1950 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 1950 0 0 {name=l109 lab=VBPC}
C {lab_pin.sym} 1370 1920 0 1 {name=l110 lab=PF2}
C {lab_pin.sym} 1370 1980 0 1 {name=l111 lab=OI}
C {lab_pin.sym} 1370 1950 0 1 {name=l112 lab=VDD}
T {matches M5} 1390 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1950 0 0 {name=M7 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1950 0 0 {name=l113 lab=VBNC}
C {lab_pin.sym} 1820 1920 0 1 {name=l114 lab=O1}
C {lab_pin.sym} 1820 1980 0 1 {name=l115 lab=NF1}
C {lab_pin.sym} 1820 1950 0 1 {name=l116 lab=VSS}
T {nMOS cascode, W/L of 1/2 as before at a quarter of the gate area, so VBNC wakes fast} 1840 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1950 0 0 {name=M8 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 1950 0 0 {name=l117 lab=VBNC}
C {lab_pin.sym} 2270 1920 0 1 {name=l118 lab=OI}
C {lab_pin.sym} 2270 1980 0 1 {name=l119 lab=NF2}
C {lab_pin.sym} 2270 1950 0 1 {name=l120 lab=VSS}
T {matches M7} 2290 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1950 0 0 {name=M9 l=8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1950 0 0 {name=l121 lab=IB}
C {lab_pin.sym} 2720 1920 0 1 {name=l122 lab=NF1}
C {lab_pin.sym} 2720 1980 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2720 1950 0 1 {name=l124 lab=VSS}
T {fold sink on the IB line, about 80 nA, above the 48 nA tail} 2740 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 1950 0 0 {name=M10 l=8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 1950 0 0 {name=l125 lab=IB}
C {lab_pin.sym} 3170 1920 0 1 {name=l126 lab=NF2}
C {lab_pin.sym} 3170 1980 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3170 1950 0 1 {name=l128 lab=VSS}
T {matches M9} 3190 1880 0 0 0.2 0.2 {}
T {SLEW SENSE PAIRS} 0 2380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MTS l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2500 0 0 {name=l129 lab=VBP}
C {lab_pin.sym} 20 2470 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 20 2530 0 1 {name=l131 lab=TPS}
C {lab_pin.sym} 20 2500 0 1 {name=l132 lab=VDD}
T {sense tail, two units} 40 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2500 0 0 {name=MPS1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 2500 0 0 {name=l133 lab=INP}
C {lab_pin.sym} 470 2470 0 1 {name=l134 lab=TPS}
C {lab_pin.sym} 470 2530 0 1 {name=l135 lab=DD}
C {lab_pin.sym} 470 2500 0 1 {name=l136 lab=TPS}
T {sense pair, small: its mismatch only moves the trip point} 490 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2500 0 0 {name=MPS2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2500 0 0 {name=l137 lab=INN}
C {lab_pin.sym} 920 2470 0 1 {name=l138 lab=TPS}
C {lab_pin.sym} 920 2530 0 1 {name=l139 lab=DA}
C {lab_pin.sym} 920 2500 0 1 {name=l140 lab=TPS}
T {matches MPS1} 940 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2500 0 0 {name=MSWS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 2500 0 0 {name=l141 lab=VREF}
C {lab_pin.sym} 1370 2470 0 1 {name=l142 lab=TPS}
C {lab_pin.sym} 1370 2530 0 1 {name=l143 lab=NSS}
C {lab_pin.sym} 1370 2500 0 1 {name=l144 lab=TPS}
T {same size as MPS1, steers like MSW} 1390 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2500 0 0 {name=MNS1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2500 0 0 {name=l145 lab=INP}
C {lab_pin.sym} 1820 2470 0 1 {name=l146 lab=FD}
C {lab_pin.sym} 1820 2530 0 1 {name=l147 lab=TNS}
C {lab_pin.sym} 1820 2500 0 1 {name=l148 lab=VSS}
T {sense pair, W/L of 1/4 as MN1, MN2, so it stays saturated below the fold nodes} 1840 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2500 0 0 {name=MNS2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 2500 0 0 {name=l149 lab=INN}
C {lab_pin.sym} 2270 2470 0 1 {name=l150 lab=FU}
C {lab_pin.sym} 2270 2530 0 1 {name=l151 lab=TNS}
C {lab_pin.sym} 2270 2500 0 1 {name=l152 lab=VSS}
T {matches MNS1} 2290 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2500 0 0 {name=MSS1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 2500 0 0 {name=l153 lab=NSS}
C {lab_pin.sym} 2720 2470 0 1 {name=l154 lab=NSS}
C {lab_pin.sym} 2720 2530 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2720 2500 0 1 {name=l156 lab=VSS}
T {sense steering mirror input} 2740 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 2500 0 0 {name=MSS2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 2500 0 0 {name=l157 lab=NSS}
C {lab_pin.sym} 3170 2470 0 1 {name=l158 lab=TNS}
C {lab_pin.sym} 3170 2530 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 3170 2500 0 1 {name=l160 lab=VSS}
T {nMOS sense tail, 1:1, the ratio comparison needs no exact sum} 3190 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MSS3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2800 0 0 {name=l161 lab=NSS}
C {lab_pin.sym} 20 2770 0 1 {name=l162 lab=PFS}
C {lab_pin.sym} 20 2830 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l164 lab=VSS}
T {half of the nMOS sense tail for the fold sources, saves current} 40 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2800 0 0 {name=MFK l=16u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 2800 0 0 {name=l165 lab=IB}
C {lab_pin.sym} 470 2770 0 1 {name=l166 lab=PFS}
C {lab_pin.sym} 470 2830 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 470 2800 0 1 {name=l168 lab=VSS}
T {about 1.6 nA from the IB line into the fold source diode, so that MFU and MFD keep FU and FD up while the nMOS sense pair is off at low input; floating, they drifted by leakage and moved IOUT} 490 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=MFS l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2800 0 0 {name=l169 lab=PFS}
C {lab_pin.sym} 920 2770 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 920 2830 0 1 {name=l171 lab=PFS}
C {lab_pin.sym} 920 2800 0 1 {name=l172 lab=VDD}
T {fold source diode, short so PFS follows the nMOS sense tail} 940 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2800 0 0 {name=MFU l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 2800 0 0 {name=l173 lab=PFS}
C {lab_pin.sym} 1370 2770 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 1370 2830 0 1 {name=l175 lab=FU}
C {lab_pin.sym} 1370 2800 0 1 {name=l176 lab=VDD}
T {fold source, 1.2 times the nMOS sense tail, so the folded current never clips at zero} 1390 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2800 0 0 {name=MFD l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2800 0 0 {name=l177 lab=PFS}
C {lab_pin.sym} 1820 2770 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1820 2830 0 1 {name=l179 lab=FD}
C {lab_pin.sym} 1820 2800 0 1 {name=l180 lab=VDD}
T {matches MFU} 1840 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2800 0 0 {name=MCFU l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 2800 0 0 {name=l181 lab=VBPC}
C {lab_pin.sym} 2270 2770 0 1 {name=l182 lab=FU}
C {lab_pin.sym} 2270 2830 0 1 {name=l183 lab=DA}
C {lab_pin.sym} 2270 2800 0 1 {name=l184 lab=VDD}
T {fold cascode at VBPC, 1u/4u holds the fold node 0.1 V to 0.2 V below VDD} 2290 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2800 0 0 {name=MCFD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 2800 0 0 {name=l185 lab=VBPC}
C {lab_pin.sym} 2720 2770 0 1 {name=l186 lab=FD}
C {lab_pin.sym} 2720 2830 0 1 {name=l187 lab=DD}
C {lab_pin.sym} 2720 2800 0 1 {name=l188 lab=VDD}
T {matches MCFU} 2740 2730 0 0 0.2 0.2 {}
T {SLEW EXCESS} 0 3230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3350 0 0 {name=MDA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3350 0 0 {name=l189 lab=DA}
C {lab_pin.sym} 20 3320 0 1 {name=l190 lab=DA}
C {lab_pin.sym} 20 3380 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 20 3350 0 1 {name=l192 lab=VSS}
T {up sum diode, INN-side pMOS plus folded INP-side nMOS current, small for speed} 40 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 3350 0 0 {name=MDA2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 3350 0 0 {name=l193 lab=DA}
C {lab_pin.sym} 470 3320 0 1 {name=l194 lab=PU}
C {lab_pin.sym} 470 3380 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 470 3350 0 1 {name=l196 lab=VSS}
T {half of the up sum to the pMOS side} 490 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3350 0 0 {name=MDA3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3350 0 0 {name=l197 lab=DA}
C {lab_pin.sym} 920 3320 0 1 {name=l198 lab=CD}
C {lab_pin.sym} 920 3380 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 920 3350 0 1 {name=l200 lab=VSS}
T {twice the up sum against half of the down sum at CD, so CD takes current only where the down sum is four times the up sum} 940 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 3350 0 0 {name=MDD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 3350 0 0 {name=l201 lab=DD}
C {lab_pin.sym} 1370 3320 0 1 {name=l202 lab=DD}
C {lab_pin.sym} 1370 3380 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1370 3350 0 1 {name=l204 lab=VSS}
T {down sum diode, matches MDA} 1390 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3350 0 0 {name=MDD2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3350 0 0 {name=l205 lab=DD}
C {lab_pin.sym} 1820 3320 0 1 {name=l206 lab=PD}
C {lab_pin.sym} 1820 3380 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1820 3350 0 1 {name=l208 lab=VSS}
T {matches MDA2} 1840 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 3350 0 0 {name=MDD3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 3350 0 0 {name=l209 lab=DD}
C {lab_pin.sym} 2270 3320 0 1 {name=l210 lab=CU}
C {lab_pin.sym} 2270 3380 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2270 3350 0 1 {name=l212 lab=VSS}
T {matches MDA3} 2290 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3350 0 0 {name=MPU l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 3350 0 0 {name=l213 lab=PU}
C {lab_pin.sym} 2720 3320 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 2720 3380 0 1 {name=l215 lab=PU}
C {lab_pin.sym} 2720 3350 0 1 {name=l216 lab=VDD}
T {up sum diode on the pMOS side} 2740 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 3350 0 0 {name=MPU2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 3350 0 0 {name=l217 lab=PU}
C {lab_pin.sym} 3170 3320 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 3170 3380 0 1 {name=l219 lab=CU}
C {lab_pin.sym} 3170 3350 0 1 {name=l220 lab=VDD}
T {sources half of the up sum into CU} 3190 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3650 0 0 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3650 0 0 {name=l221 lab=PD}
C {lab_pin.sym} 20 3620 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 20 3680 0 1 {name=l223 lab=PD}
C {lab_pin.sym} 20 3650 0 1 {name=l224 lab=VDD}
T {matches MPU} 40 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 3650 0 0 {name=MPD2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 3650 0 0 {name=l225 lab=PD}
C {lab_pin.sym} 470 3620 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 470 3680 0 1 {name=l227 lab=CD}
C {lab_pin.sym} 470 3650 0 1 {name=l228 lab=VDD}
T {sources half of the down sum into CD} 490 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3650 0 0 {name=MEU l=8u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3650 0 0 {name=l229 lab=CU}
C {lab_pin.sym} 920 3620 0 1 {name=l230 lab=CU}
C {lab_pin.sym} 920 3680 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 920 3650 0 1 {name=l232 lab=VSS}
T {takes the up excess, the part of the half up sum above twice the down sum; W/L of 1/32 keeps its current below 1 nA at balance at ff_hot} 940 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 3650 0 0 {name=MED l=8u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 3650 0 0 {name=l233 lab=CD}
C {lab_pin.sym} 1370 3620 0 1 {name=l234 lab=CD}
C {lab_pin.sym} 1370 3680 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1370 3650 0 1 {name=l236 lab=VSS}
T {takes the down excess, matches MEU} 1390 3580 0 0 0.2 0.2 {}
T {SLEW BOOSTERS} 0 4080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MSU l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4200 0 0 {name=l237 lab=CU}
C {lab_pin.sym} 20 4170 0 1 {name=l238 lab=PBU}
C {lab_pin.sym} 20 4230 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 20 4200 0 1 {name=l240 lab=VSS}
T {twice the up excess into the pull-up mirror: stronger boosts rang at full scale in the wide range} 40 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 4200 0 0 {name=MPBU l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 4200 0 0 {name=l241 lab=PBU}
C {lab_pin.sym} 470 4170 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 470 4230 0 1 {name=l243 lab=PBU}
C {lab_pin.sym} 470 4200 0 1 {name=l244 lab=VDD}
T {pull-up mirror diode} 490 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4200 0 0 {name=MBU l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 4200 0 0 {name=l245 lab=PBU}
C {lab_pin.sym} 920 4170 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 920 4230 0 1 {name=l247 lab=OI}
C {lab_pin.sym} 920 4200 0 1 {name=l248 lab=VDD}
T {1:1 pull-up at the output} 940 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 4200 0 0 {name=MPBK l=15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 4200 0 0 {name=l249 lab=VBP}
C {lab_pin.sym} 1370 4170 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 1370 4230 0 1 {name=l251 lab=PBU}
C {lab_pin.sym} 1370 4200 0 1 {name=l252 lab=VDD}
T {keeper, W/L of 1/30 against the VBP diode's 1/16, so about half a VBP unit from VDD into PBU: once the error is inside the dead zone it charges PBU up at about 0.15 V/us (ss_cold) and holds it at VDD at balance; at 0.25u/30u its slower charge left a tail after the low-input wakes} 1390 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4200 0 0 {name=MSD l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4200 0 0 {name=l253 lab=CD}
C {lab_pin.sym} 1820 4170 0 1 {name=l254 lab=OI}
C {lab_pin.sym} 1820 4230 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1820 4200 0 1 {name=l256 lab=VSS}
T {twice the down excess out of the output, as MSU} 1840 4130 0 0 0.2 0.2 {}
T {OUTPUT SWITCH} 0 4630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4750 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4750 0 0 {name=l257 lab=ENA}
C {lab_pin.sym} 20 4720 0 1 {name=l258 lab=OUT}
C {lab_pin.sym} 20 4780 0 1 {name=l259 lab=OI}
C {lab_pin.sym} 20 4750 0 1 {name=l260 lab=VSS}
T {output switch, opens at the edge of ENA in power-down, before the dying core can move G} 40 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 4750 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 4750 0 0 {name=l261 lab=ENA_B}
C {lab_pin.sym} 470 4720 0 1 {name=l262 lab=OI}
C {lab_pin.sym} 470 4780 0 1 {name=l263 lab=OUT}
C {lab_pin.sym} 470 4750 0 1 {name=l264 lab=VDD}
T {output switch, pMOS half} 490 4680 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 5180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5300 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 5300 0 0 {name=l265 lab=ENA}
C {lab_pin.sym} 20 5270 0 1 {name=l266 lab=VDD}
C {lab_pin.sym} 20 5330 0 1 {name=l267 lab=VBP}
C {lab_pin.sym} 20 5300 0 1 {name=l268 lab=VDD}
T {minimum switch} 40 5230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 5300 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 5300 0 0 {name=l269 lab=ENA_B}
C {lab_pin.sym} 470 5270 0 1 {name=l270 lab=IB}
C {lab_pin.sym} 470 5330 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 470 5300 0 1 {name=l272 lab=VSS}
T {minimum switch} 490 5230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5300 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 5300 0 0 {name=l273 lab=ENA_B}
C {lab_pin.sym} 920 5270 0 1 {name=l274 lab=NS}
C {lab_pin.sym} 920 5330 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 920 5300 0 1 {name=l276 lab=VSS}
T {minimum switch} 940 5230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 5300 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 5300 0 0 {name=l277 lab=ENA_B}
C {lab_pin.sym} 1370 5270 0 1 {name=l278 lab=NSS}
C {lab_pin.sym} 1370 5330 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1370 5300 0 1 {name=l280 lab=VSS}
T {minimum switch} 1390 5230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 5300 0 0 {name=MD9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 5300 0 0 {name=l281 lab=ENA_B}
C {lab_pin.sym} 1820 5270 0 1 {name=l282 lab=CU}
C {lab_pin.sym} 1820 5330 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1820 5300 0 1 {name=l284 lab=VSS}
T {minimum switch} 1840 5230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 5300 0 0 {name=MD10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 5300 0 0 {name=l285 lab=ENA_B}
C {lab_pin.sym} 2270 5270 0 1 {name=l286 lab=CD}
C {lab_pin.sym} 2270 5330 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 2270 5300 0 1 {name=l288 lab=VSS}
T {minimum switch} 2290 5230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 5300 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 5300 0 0 {name=l289 lab=ENA_B}
C {lab_pin.sym} 2720 5270 0 1 {name=l290 lab=VBNC}
C {lab_pin.sym} 2720 5330 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 2720 5300 0 1 {name=l292 lab=VSS}
T {minimum switch} 2740 5230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 5300 0 0 {name=MS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 5300 0 0 {name=l293 lab=ENA_B}
C {lab_pin.sym} 3170 5270 0 1 {name=l294 lab=SB4}
C {lab_pin.sym} 3170 5330 0 1 {name=l295 lab=VBPC}
C {lab_pin.sym} 3170 5300 0 1 {name=l296 lab=VDD}
T {VBPC diode switch at the drain, open in power-down so that MD12 can hold VBPC at VDD} 3190 5230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5600 0 0 {name=MS8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 5600 0 0 {name=l297 lab=ENA_B}
C {lab_pin.sym} 20 5570 0 1 {name=l298 lab=SB8}
C {lab_pin.sym} 20 5630 0 1 {name=l299 lab=VREF}
C {lab_pin.sym} 20 5600 0 1 {name=l300 lab=VDD}
T {VREF diode switch at the drain, as MS4} 40 5530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 5600 0 0 {name=MD11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 5600 0 0 {name=l301 lab=ENA}
C {lab_pin.sym} 470 5570 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 470 5630 0 1 {name=l303 lab=PFS}
C {lab_pin.sym} 470 5600 0 1 {name=l304 lab=VDD}
T {PFS to VDD in power-down, so the fold sources are off} 490 5530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5600 0 0 {name=MD12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 5600 0 0 {name=l305 lab=ENA}
C {lab_pin.sym} 920 5570 0 1 {name=l306 lab=VDD}
C {lab_pin.sym} 920 5630 0 1 {name=l307 lab=VBPC}
C {lab_pin.sym} 920 5600 0 1 {name=l308 lab=VDD}
T {VBPC to VDD in power-down: a floating VBPC drifted down by leakage, to 0.16 V in a long power-down at ss_hot, and then took about 3 us to come back} 940 5530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 5600 0 0 {name=MD13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 5600 0 0 {name=l309 lab=ENA}
C {lab_pin.sym} 1370 5570 0 1 {name=l310 lab=VDD}
C {lab_pin.sym} 1370 5630 0 1 {name=l311 lab=VREF}
C {lab_pin.sym} 1370 5600 0 1 {name=l312 lab=VDD}
T {VREF to VDD in power-down, as MD12} 1390 5530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5600 0 0 {name=MD14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 5600 0 0 {name=l313 lab=ENA}
C {lab_pin.sym} 1820 5570 0 1 {name=l314 lab=VDD}
C {lab_pin.sym} 1820 5630 0 1 {name=l315 lab=O1}
C {lab_pin.sym} 1820 5600 0 1 {name=l316 lab=VDD}
T {O1 to VDD in power-down: a floating O1 drifted by leakage, so the kick of CKO did not land at one level} 1840 5530 0 0 0.2 0.2 {}
