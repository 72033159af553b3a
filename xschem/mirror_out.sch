v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=G}
C {iopin.sym} 40 -310 0 0 {name=p4 lab=A}
C {opin.sym} 40 -280 0 0 {name=p5 lab=IOUT}
C {ipin.sym} 40 -250 0 0 {name=p6 lab=PRE}
C {ipin.sym} 40 -220 0 0 {name=p7 lab=ENA}
C {ipin.sym} 40 -190 0 0 {name=p8 lab=ENA_B}
C {iopin.sym} 40 -160 0 0 {name=p9 lab=VBC}
C {iopin.sym} 40 -130 0 0 {name=p10 lab=VCLR}
C {iopin.sym} 40 -100 0 0 {name=p11 lab=IPRE}
T {OUTPUT PAIR} 200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT1 l=7u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=N1}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {T1: 49 um2 for sigma(T2/T1) < 1 %, W/L = 1 keeps 1.8 uA in strong inversion} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MT1C l=3u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l5 lab=VBC}
C {lab_pin.sym} 220 120 0 0 {name=l6 lab=N1}
C {lab_pin.sym} 220 180 0 0 {name=l7 lab=A}
C {lab_pin.sym} 220 150 0 0 {name=l8 lab=VDD}
T {T1C: W/L = 4.7 so Vdsat stays near 0.1 V at 1.8 uA, 42 um2} 260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MT2 l=7u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l9 lab=G}
C {lab_pin.sym} 720 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l11 lab=N2}
C {lab_pin.sym} 720 0 0 0 {name=l12 lab=VDD}
T {T2: equal to T1} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=MT2C l=3u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 150 0 0 {name=l13 lab=VBC}
C {lab_pin.sym} 720 120 0 0 {name=l14 lab=N2}
C {lab_pin.sym} 720 180 0 0 {name=l15 lab=IOUT}
C {lab_pin.sym} 720 150 0 0 {name=l16 lab=VDD}
T {T2C: equal to T1C} 760 130 0 0 0.2 0.2 {}
T {CASCODE BIAS} 1200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MBC l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=VBC}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VBCD}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {VBC diode: W/L = 1/100 at 50 nA puts VBC 0.65 V below VDD, which leaves 0.15 V to 0.3 V across T1; gate on VBC, drain through MBCS} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MBCS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l23 lab=ENA_B}
C {lab_pin.sym} 1220 120 0 0 {name=l24 lab=VBCD}
C {lab_pin.sym} 1220 180 0 0 {name=l25 lab=VBC}
C {lab_pin.sym} 1220 150 0 0 {name=l26 lab=VDD}
T {VBC diode switch at the drain: open in power-down, so VBC holds its level and the cascodes inject nothing into IOUT; minimum size for little charge at the edge} 1260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 150 0 0 {name=MBCD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 150 0 0 {name=l190 lab=ENA}
C {lab_pin.sym} 2420 120 0 0 {name=l191 lab=VBC}
C {lab_pin.sym} 2420 180 0 0 {name=l192 lab=VBC}
C {lab_pin.sym} 2420 150 0 0 {name=l193 lab=VDD}
T {dummy of MBCS driven by ENA: takes back the channel charge that MBCS puts on VBC when it opens, which T2C would pass to IOUT} 2460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MBCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1220 270 0 0 {name=l85 lab=VBC}
C {lab_pin.sym} 1220 330 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l87 lab=VSS}
T {off device: its leakage lets VBC drift down in a long power-down, the side from which the VBC diode wakes fast} 1260 280 0 0 0.2 0.2 {}
T {CLAMP OF G} 200 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MTCL l=17u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l27 lab=G}
C {lab_pin.sym} 220 370 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 220 430 0 0 {name=l29 lab=VCLR}
C {lab_pin.sym} 220 400 0 0 {name=l30 lab=VDD}
T {T1 sense, W/L 1/17 of T1: it sources about T1/17 into VCLR against the 100 nA of ICLP, so VCLR rises above about 1.9 uA in T1 at tt and 2.0 uA at ff_hot, where full scale is 1.8 uA; L = 17u also offsets the wiring on VCLR in the drawn core} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 550 0 0 {name=CX model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 520 0 0 {name=l34 lab=VCLR}
C {lab_pin.sym} 200 580 0 0 {name=l35 lab=VSS}
T {about 27 fF on VCLR, with the wiring, makes it the dominant pole of the clamp loop, which closes through the follower MCL and C_G; 73 fF let IOUT overshoot to 3.6 uA at ff_hot before the clamp caught ota_main} 260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 550 0 0 {name=MCL l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 550 0 0 {name=l39 lab=VCLR}
C {lab_pin.sym} 720 520 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 720 580 0 0 {name=l41 lab=G}
C {lab_pin.sym} 720 550 0 0 {name=l42 lab=VSS}
T {clamp follower: off with VCLR near VSS, so it adds no current to G in range, and sources more than ota_main can sink once VCLR rises} 760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=MCLD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 550 0 0 {name=l43 lab=ENA_B}
C {lab_pin.sym} 1220 520 0 0 {name=l44 lab=VCLR}
C {lab_pin.sym} 1220 580 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 550 0 0 {name=l46 lab=VSS}
T {clamp gate to VSS in power-down, when ICLP is off, minimum size} 1260 530 0 0 0.2 0.2 {}
T {PRECHARGE OF G} 200 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MTR l=3.5u w=22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l47 lab=VR}
C {lab_pin.sym} 220 770 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 220 830 0 0 {name=l49 lab=VR}
C {lab_pin.sym} 220 800 0 0 {name=l50 lab=VDD}
T {replica of T1 at 6.3 times its W/L on the 2.4 uA of IPRE: G settles a little above the mid-scale VSG (0.55 uA in T1 at tt), which shortens the slow low-input wakes more than it lengthens the full-scale ones, and four times the current charges G} 260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 950 0 0 {name=MPS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 950 0 0 {name=l51 lab=PRE}
C {lab_pin.sym} 220 920 0 0 {name=l52 lab=VRS}
C {lab_pin.sym} 220 980 0 0 {name=l53 lab=IPRE}
C {lab_pin.sym} 220 950 0 0 {name=l54 lab=VSS}
T {replica current on only while PRE is high, wide enough for 2.4 uA at ss_cold} 260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1080 0 0 {name=MPSP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1080 0 0 {name=l100 lab=PRE_B}
C {lab_pin.sym} 220 1050 0 0 {name=l101 lab=VR}
C {lab_pin.sym} 220 1110 0 0 {name=l102 lab=VRS}
C {lab_pin.sym} 220 1080 0 0 {name=l103 lab=VDD}
T {series pMOS switch: in power-down its VSG is at most zero, so it blocks the leakage of MPS and the 48 fingers of IPRE at ff_hot} 260 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=l55 lab=PRE}
C {lab_pin.sym} 720 770 0 0 {name=l56 lab=G}
C {lab_pin.sym} 720 830 0 0 {name=l57 lab=VR}
C {lab_pin.sym} 720 800 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 950 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 950 0 0 {name=l59 lab=PRE_B}
C {lab_pin.sym} 720 920 0 0 {name=l60 lab=G}
C {lab_pin.sym} 720 980 0 0 {name=l61 lab=VR}
C {lab_pin.sym} 720 950 0 0 {name=l62 lab=VDD}
T {G to VR switch: short L for low charge injection, no DC current} 760 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=MZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 800 0 0 {name=l88 lab=PRE}
C {lab_pin.sym} 1720 770 0 0 {name=l89 lab=G}
C {lab_pin.sym} 1720 830 0 0 {name=l90 lab=GZ}
C {lab_pin.sym} 1720 800 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 950 0 0 {name=MZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 950 0 0 {name=l92 lab=PRE_B}
C {lab_pin.sym} 1720 920 0 0 {name=l93 lab=G}
C {lab_pin.sym} 1720 980 0 0 {name=l94 lab=GZ}
C {lab_pin.sym} 1720 950 0 0 {name=l95 lab=VDD}
T {RZG bypass while PRE is high: CG charges with G instead of 0.3 us behind it} 1760 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l63 lab=PRE}
C {lab_pin.sym} 1220 770 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l65 lab=PRE_B}
C {lab_pin.sym} 1220 800 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 950 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 950 0 0 {name=l67 lab=PRE}
C {lab_pin.sym} 1220 920 0 0 {name=l68 lab=PRE_B}
C {lab_pin.sym} 1220 980 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1220 950 0 0 {name=l70 lab=VSS}
T {local PRE_B inverter, minimum size} 1260 930 0 0 0.2 0.2 {}
T {POWER-DOWN} 200 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l71 lab=ENA}
C {lab_pin.sym} 220 1170 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 220 1230 0 0 {name=l73 lab=PDR}
C {lab_pin.sym} 220 1200 0 0 {name=l74 lab=VDD}
T {power-down switch, minimum size: the charge of its channel goes to VDD and PDR, not to G} 260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MPDR l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1200 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 720 1170 0 0 {name=l97 lab=PDR}
C {lab_pin.sym} 720 1230 0 0 {name=l98 lab=GZ}
C {lab_pin.sym} 720 1200 0 0 {name=l99 lab=VDD}
T {about 1 MOhm with its gate held at VSS: G starts to rise smoothly through CG and RZG, so T2 turns off without a rise of IOUT} 760 1180 0 0 0.2 0.2 {}
T {COMPENSATION OF G} 1700 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1700 0 0 0 {name=RZG w=0.8e-6 l=205e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l80 lab=G}
C {lab_pin.sym} 1700 30 0 1 {name=l81 lab=GZ}
T {about 390 kOhm, close to 1/gm(T1) at 100 nA: the zero of CG lies far out at the bottom of the range and in the left half plane near 1 MHz at the top} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 150 0 0 {name=CG model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 120 0 1 {name=l82 lab=GZ}
C {lab_pin.sym} 1700 180 0 1 {name=l83 lab=A}
T {0.5 pF across T1 from G to A: the Miller loop sets the crossover near gm(ota_main) beta / (2 pi CG), so it no longer follows gm(T1) RS over the range} 1740 130 0 0 0.2 0.2 {}
