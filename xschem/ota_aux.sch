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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNB l=10u w=1.43u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=SNB}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {IB diode, ratio reference of every IB mirror} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RB w=0.5e-6 l=406e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l5 lab=SNB}
C {lab_pin.sym} 0 630 0 1 {name=l6 lab=VSS}
T {1.2 MOhm, 0.12 V at 100 nA, the drop of every IB mirror} 20 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MNR l=10u w=0.43u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l7 lab=PB}
C {lab_pin.sym} 230 400 0 0 {name=l8 lab=IB}
C {lab_pin.sym} 270 430 0 1 {name=l9 lab=SNR}
C {lab_pin.sym} 270 400 0 1 {name=l10 lab=VSS}
T {30 nA to the pMOS reference} 310 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 250 600 0 0 {name=RR w=0.5e-6 l=1352e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 570 0 1 {name=l11 lab=SNR}
C {lab_pin.sym} 250 630 0 1 {name=l12 lab=VSS}
T {4 MOhm, 0.12 V at 30 nA} 270 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPB l=2u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 230 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 270 30 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 270 0 0 1 {name=l16 lab=VDD}
T {pMOS reference diode, half width for half the reference current} 310 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPC l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=VBC}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VDD}
T {30 nA for the cascode bias, VBC rises fast on wake} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MNK1 l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l21 lab=VBC}
C {lab_pin.sym} 480 250 0 0 {name=l22 lab=VBC}
C {lab_pin.sym} 520 280 0 1 {name=l23 lab=cas_mid}
C {lab_pin.sym} 520 250 0 1 {name=l24 lab=VSS}
T {long enough to hold F1/F2 near 0.25 V, above the sink drop} 560 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MNK2 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l25 lab=cas_mid}
C {lab_pin.sym} 480 400 0 0 {name=l26 lab=cas_mid}
C {lab_pin.sym} 520 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l28 lab=VSS}
T {W/L of 1/40, little gate area} 560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPT l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=VDD}
T {tail, 165 nA} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 150 0 0 {name=MP1 l=1.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 730 150 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 770 180 0 1 {name=l35 lab=F1}
C {lab_pin.sym} 770 150 0 1 {name=l36 lab=VDD}
T {weak inversion, 18 um2, L of 1.5u keeps the gate load small, bulk on VDD lifts TAIL at INP = 0.05 V} 810 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 150 0 0 {name=MP2 l=1.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 120 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 930 150 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 970 180 0 1 {name=l39 lab=F2}
C {lab_pin.sym} 970 150 0 1 {name=l40 lab=VDD}
T {weak inversion, 18 um2, L of 1.5u keeps the gate load small, bulk on VDD lifts TAIL at INP = 0.05 V} 1010 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=MNF1 l=10u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l41 lab=F1}
C {lab_pin.sym} 730 400 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 770 430 0 1 {name=l43 lab=SF1}
C {lab_pin.sym} 770 400 0 1 {name=l44 lab=VSS}
T {folding sink, 220 nA, 30 um2} 810 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 750 600 0 0 {name=RF1 w=1e-6 l=403e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 570 0 1 {name=l45 lab=SF1}
C {lab_pin.sym} 750 630 0 1 {name=l46 lab=VSS}
T {570 kOhm, 0.12 V cuts the sink gm to a third, wide for matching} 770 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 400 0 0 {name=MNF2 l=10u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 370 0 1 {name=l47 lab=F2}
C {lab_pin.sym} 930 400 0 0 {name=l48 lab=IB}
C {lab_pin.sym} 970 430 0 1 {name=l49 lab=SF2}
C {lab_pin.sym} 970 400 0 1 {name=l50 lab=VSS}
T {folding sink, 220 nA, 30 um2} 1010 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 950 600 0 0 {name=RF2 w=1e-6 l=403e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 570 0 1 {name=l51 lab=SF2}
C {lab_pin.sym} 950 630 0 1 {name=l52 lab=VSS}
T {570 kOhm, 0.12 V cuts the sink gm to a third, wide for matching} 970 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNC1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l53 lab=D1}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=VBC}
C {lab_pin.sym} 1220 330 0 1 {name=l55 lab=F1}
C {lab_pin.sym} 1220 300 0 1 {name=l56 lab=VSS}
T {cascode, 140 nA, L of 1u for low leakage in power-down} 1260 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNC2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l57 lab=O1}
C {lab_pin.sym} 1380 300 0 0 {name=l58 lab=VBC}
C {lab_pin.sym} 1420 330 0 1 {name=l59 lab=F2}
C {lab_pin.sym} 1420 300 0 1 {name=l60 lab=VSS}
T {cascode, 140 nA, its gm carries the compensation current} 1460 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPL1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=SL1}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=D1}
C {lab_pin.sym} 1220 30 0 1 {name=l63 lab=D1}
C {lab_pin.sym} 1220 0 0 1 {name=l64 lab=VDD}
T {load mirror, small gate for a fast D1 pole} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPL2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 lab=SL2}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=D1}
C {lab_pin.sym} 1420 30 0 1 {name=l67 lab=O1}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=VDD}
T {load mirror, small gate for a fast D1 pole} 1460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 -200 0 0 {name=RL1 w=0.5e-6 l=490e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1200 -170 0 1 {name=l70 lab=SL1}
T {1.45 MOhm, 0.2 V cuts the load gm to a fifth at DC} 1220 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 -200 0 0 {name=RL2 w=0.5e-6 l=490e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1400 -170 0 1 {name=l72 lab=SL2}
T {1.45 MOhm, 0.2 V cuts the load gm to a fifth at DC} 1420 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=CB1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l73 lab=SL1}
C {lab_pin.sym} 1600 -170 0 1 {name=l74 lab=VDD}
T {bypasses RL1 above 0.7 MHz} 1620 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=CB2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 1 {name=l75 lab=SL2}
C {lab_pin.sym} 1800 -170 0 1 {name=l76 lab=VDD}
T {bypasses RL2 above 0.7 MHz} 1820 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPO l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l78 lab=O1}
C {lab_pin.sym} 1720 30 0 1 {name=l79 lab=OUT}
C {lab_pin.sym} 1720 0 0 1 {name=l80 lab=VDD}
T {pull-up, VSG above 0.3 V keeps MPL2 saturated} 1760 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MNO l=4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 1680 400 0 0 {name=l82 lab=IB}
C {lab_pin.sym} 1720 430 0 1 {name=l83 lab=SNO}
C {lab_pin.sym} 1720 400 0 1 {name=l84 lab=VSS}
T {output sink, 450 nA, its gm2 holds the follower PM with the large pair} 1760 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1700 600 0 0 {name=RO w=0.5e-6 l=84e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 570 0 1 {name=l85 lab=SNO}
C {lab_pin.sym} 1700 630 0 1 {name=l86 lab=VSS}
T {270 kOhm, same drop as RB} 1720 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 300 0 0 {name=CC model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l87 lab=F2}
C {lab_pin.sym} 1900 330 0 1 {name=l88 lab=OUT}
T {about 95 fF into the cascode source, sets GBW and the follower PM; CG of the main loop holds node A quieter, which raises this loop's gain} 1920 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l90 lab=ENA}
C {lab_pin.sym} 2220 30 0 1 {name=l91 lab=PB}
C {lab_pin.sym} 2220 0 0 1 {name=l92 lab=VDD}
T {power-down, min size} 2260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l94 lab=ENA}
C {lab_pin.sym} 2420 30 0 1 {name=l95 lab=D1}
C {lab_pin.sym} 2420 0 0 1 {name=l96 lab=VDD}
T {power-down, min size} 2460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l98 lab=ENA}
C {lab_pin.sym} 2620 30 0 1 {name=l99 lab=O1}
C {lab_pin.sym} 2620 0 0 1 {name=l100 lab=VDD}
T {power-down, min size} 2660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l101 lab=IB}
C {lab_pin.sym} 2180 400 0 0 {name=l102 lab=ENA_B}
C {lab_pin.sym} 2220 430 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2220 400 0 1 {name=l104 lab=VSS}
T {power-down, min size} 2260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l105 lab=VBC}
C {lab_pin.sym} 2380 400 0 0 {name=l106 lab=ENA_B}
C {lab_pin.sym} 2420 430 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l108 lab=VSS}
T {power-down, min size} 2460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 2580 400 0 0 {name=l110 lab=ENA_B}
C {lab_pin.sym} 2620 430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2620 400 0 1 {name=l112 lab=VSS}
T {OUT to VSS in power-down} 2660 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=CKI model=cap_cmim w=14.2u l=14.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 1 {name=l113 lab=KX}
C {lab_pin.sym} 2800 330 0 1 {name=l114 lab=IB}
T {0.3 pF from ENA, through RKX, lifts the IB line to about its level at wake, where 100 nA alone took about 3 us at ss} 2820 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2800 600 0 0 {name=RKX w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 1 {name=l115 lab=ENA}
C {lab_pin.sym} 2800 630 0 1 {name=l116 lab=KX}
T {about 30 kOhm on the ENA side: ENA's edge stays fast and the kick lags it by about 10 ns, so in power-down it acts after the main OTA's output switch has opened; KX, not IB, carries the long wire} 2820 640 0 0 0.15 0.15 {}
