v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=A}
C {ipin.sym} -400 120 0 0 {name=p4 lab=FB}
C {opin.sym} -400 160 0 0 {name=p5 lab=NM}
C {ipin.sym} -400 200 0 0 {name=p6 lab=RNG}
C {ipin.sym} -400 240 0 0 {name=p7 lab=RNG_B}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ENA}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RS1 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=rs_tap1}
T {RS: 4 units, 500 kOhm} 20 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=RS2 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=rs_tap1}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=rs_tap2}
T {RS: 4 units, 500 kOhm} 20 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RS3 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=rs_tap2}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=rs_tap3}
T {RS: 4 units, 500 kOhm} 20 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RS4 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l7 lab=rs_tap3}
C {lab_pin.sym} 0 330 0 1 {name=l8 lab=VSS}
T {RS: 4 units, 500 kOhm} 20 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 250 0 0 0 {name=R1_1 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -30 0 1 {name=l9 lab=FB}
C {lab_pin.sym} 250 30 0 1 {name=l10 lab=r1_tap1}
T {R1: 8 units, 1 MOhm} 270 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 250 100 0 0 {name=R1_2 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 70 0 1 {name=l11 lab=r1_tap1}
C {lab_pin.sym} 250 130 0 1 {name=l12 lab=r1_tap2}
T {R1: 8 units, 1 MOhm} 270 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 250 200 0 0 {name=R1_3 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 170 0 1 {name=l13 lab=r1_tap2}
C {lab_pin.sym} 250 230 0 1 {name=l14 lab=r1_tap3}
T {R1: 8 units, 1 MOhm} 270 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 250 300 0 0 {name=R1_4 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 270 0 1 {name=l15 lab=r1_tap3}
C {lab_pin.sym} 250 330 0 1 {name=l16 lab=r1_tap4}
T {R1: 8 units, 1 MOhm} 270 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 250 400 0 0 {name=R1_5 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 370 0 1 {name=l17 lab=r1_tap4}
C {lab_pin.sym} 250 430 0 1 {name=l18 lab=r1_tap5}
T {R1: 8 units, 1 MOhm} 270 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 250 500 0 0 {name=R1_6 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 470 0 1 {name=l19 lab=r1_tap5}
C {lab_pin.sym} 250 530 0 1 {name=l20 lab=r1_tap6}
T {R1: 8 units, 1 MOhm} 270 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 250 600 0 0 {name=R1_7 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 570 0 1 {name=l21 lab=r1_tap6}
C {lab_pin.sym} 250 630 0 1 {name=l22 lab=r1_tap7}
T {R1: 8 units, 1 MOhm} 270 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 250 700 0 0 {name=R1_8 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 670 0 1 {name=l23 lab=r1_tap7}
C {lab_pin.sym} 250 730 0 1 {name=l24 lab=X}
T {R1: 8 units, 1 MOhm} 270 740 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 0 0 0 {name=R2_1 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l25 lab=X}
C {lab_pin.sym} 500 30 0 1 {name=l26 lab=r2_tap1}
T {R2: 8 units, matched to R1} 520 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 100 0 0 {name=R2_2 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 1 {name=l27 lab=r2_tap1}
C {lab_pin.sym} 500 130 0 1 {name=l28 lab=r2_tap2}
T {R2: 8 units, matched to R1} 520 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 200 0 0 {name=R2_3 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l29 lab=r2_tap2}
C {lab_pin.sym} 500 230 0 1 {name=l30 lab=r2_tap3}
T {R2: 8 units, matched to R1} 520 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 300 0 0 {name=R2_4 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 1 {name=l31 lab=r2_tap3}
C {lab_pin.sym} 500 330 0 1 {name=l32 lab=r2_tap4}
T {R2: 8 units, matched to R1} 520 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 400 0 0 {name=R2_5 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 1 {name=l33 lab=r2_tap4}
C {lab_pin.sym} 500 430 0 1 {name=l34 lab=r2_tap5}
T {R2: 8 units, matched to R1} 520 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 500 0 0 {name=R2_6 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 470 0 1 {name=l35 lab=r2_tap5}
C {lab_pin.sym} 500 530 0 1 {name=l36 lab=r2_tap6}
T {R2: 8 units, matched to R1} 520 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 600 0 0 {name=R2_7 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 1 {name=l37 lab=r2_tap6}
C {lab_pin.sym} 500 630 0 1 {name=l38 lab=r2_tap7}
T {R2: 8 units, matched to R1} 520 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 700 0 0 {name=R2_8 w=1.4e-6 l=121e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 670 0 1 {name=l39 lab=r2_tap7}
C {lab_pin.sym} 500 730 0 1 {name=l40 lab=FOOT}
T {R2: 8 units, matched to R1} 520 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MSW1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l41 lab=FOOT}
C {lab_pin.sym} 730 0 0 0 {name=l42 lab=RNG_B}
C {lab_pin.sym} 770 30 0 1 {name=l43 lab=sw_mid}
C {lab_pin.sym} 770 0 0 1 {name=l44 lab=VSS}
T {sw_gnd, wide: 2x115 Ohm at ss_hot} 810 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=MSW2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 1 {name=l45 lab=sw_mid}
C {lab_pin.sym} 730 150 0 0 {name=l46 lab=ENA}
C {lab_pin.sym} 770 180 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 770 150 0 1 {name=l48 lab=VSS}
T {sw_gnd, open in power-down} 810 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNW l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l49 lab=X}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=RNG_B}
C {lab_pin.sym} 1020 30 0 1 {name=l51 lab=NM}
C {lab_pin.sym} 1020 0 0 1 {name=l52 lab=VSS}
T {wide tap, no DC current, L for leakage} 1060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPW l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l53 lab=X}
C {lab_pin.sym} 980 150 0 0 {name=l54 lab=RNG}
C {lab_pin.sym} 1020 180 0 1 {name=l55 lab=NM}
C {lab_pin.sym} 1020 150 0 1 {name=l56 lab=VDD}
T {wide tap, no DC current, L for leakage} 1060 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MNN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l57 lab=FB}
C {lab_pin.sym} 1230 0 0 0 {name=l58 lab=RNG}
C {lab_pin.sym} 1270 30 0 1 {name=l59 lab=NM}
C {lab_pin.sym} 1270 0 0 1 {name=l60 lab=VSS}
T {narrow tap, no DC current, L for leakage} 1310 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 150 0 0 {name=MPN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 120 0 1 {name=l61 lab=FB}
C {lab_pin.sym} 1230 150 0 0 {name=l62 lab=RNG_B}
C {lab_pin.sym} 1270 180 0 1 {name=l63 lab=NM}
C {lab_pin.sym} 1270 150 0 1 {name=l64 lab=VDD}
T {narrow tap, no DC current, L for leakage} 1310 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CF model=cap_cmim w=9.3u l=9.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l65 lab=FB}
C {lab_pin.sym} 1500 30 0 1 {name=l66 lab=X}
T {C_F, 130 fF, offsets the capacitance at X} 1520 40 0 0 0.15 0.15 {}
