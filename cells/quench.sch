v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quench.sch  Feedback quench with retriggered recharge} -40 -1180 0 0 0.5 0.5 {}
T {feedback quench and recharge} -40 -990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -900 0 0 {name=MN1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=sense}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VSS}
T {small diode, sense rises fast with the avalanche current} 110 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -790 0 0 {name=MN2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -820 0 1 {name=l5 lab=ANODE}
C {lab_pin.sym} -20 -790 0 0 {name=l6 lab=arm}
C {lab_pin.sym} 20 -760 0 1 {name=l7 lab=sense}
C {lab_pin.sym} 20 -790 0 1 {name=l8 lab=VSS}
T {minimum W limits the bootstrap of arm, L 0.6 for full swing} 110 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -680 0 0 {name=MPW1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -710 0 1 {name=l9 lab=weak}
C {lab_pin.sym} -20 -680 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 -650 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -680 0 1 {name=l12 lab=VDD}
T {long, limits the INV1 current to a few uA while the anode is high} 110 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -570 0 0 {name=MPI1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -600 0 1 {name=l13 lab=arm}
C {lab_pin.sym} -20 -570 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 20 -540 0 1 {name=l15 lab=weak}
C {lab_pin.sym} 20 -570 0 1 {name=l16 lab=VDD}
T {minimum gate, so the supply ramp couples little onto sense} 110 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -460 0 0 {name=MNI1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l17 lab=arm}
C {lab_pin.sym} -20 -460 0 0 {name=l18 lab=sense}
C {lab_pin.sym} 20 -430 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -460 0 1 {name=l20 lab=VSS}
T {twice MN1, pulls arm low before MN1 saturates} 110 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -350 0 0 {name=MN3 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l21 lab=ANODE}
C {lab_pin.sym} -20 -350 0 0 {name=l22 lab=recharge}
C {lab_pin.sym} 20 -320 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -350 0 1 {name=l24 lab=VSS}
T {about 1.3 kohm on, anode below 10% of Vex in 0.5 ns} 110 -370 0 0 0.2 0.2 {}
T {INV2, anode to PULSE} 910 -990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -900 0 0 {name=MPA l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -930 0 1 {name=l25 lab=anode_n}
C {lab_pin.sym} 930 -900 0 0 {name=l26 lab=ANODE}
C {lab_pin.sym} 970 -870 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 970 -900 0 1 {name=l28 lab=VDD}
T {minimum, holds anode_n against the anode edge} 1060 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 -790 0 0 {name=MNA l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -820 0 1 {name=l29 lab=anode_n}
C {lab_pin.sym} 930 -790 0 0 {name=l30 lab=ANODE}
C {lab_pin.sym} 970 -760 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 970 -790 0 1 {name=l32 lab=VSS}
T {minimum, small load on the anode} 1060 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -680 0 0 {name=MPB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -710 0 1 {name=l33 lab=PULSE}
C {lab_pin.sym} 930 -680 0 0 {name=l34 lab=anode_n}
C {lab_pin.sym} 970 -650 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 970 -680 0 1 {name=l36 lab=VDD}
T {drives the shaper input and 3 fF wire} 1060 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 -570 0 0 {name=MNB l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -600 0 1 {name=l37 lab=PULSE}
C {lab_pin.sym} 930 -570 0 0 {name=l38 lab=anode_n}
C {lab_pin.sym} 970 -540 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 970 -570 0 1 {name=l40 lab=VSS}
T {drives the shaper input and 3 fF wire} 1060 -590 0 0 0.2 0.2 {}
T {recharge request, start_n = not((PULSE or recharge) and done_n)} 1860 -990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -900 0 0 {name=MNQA l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -930 0 1 {name=l41 lab=start_n}
C {lab_pin.sym} 1880 -900 0 0 {name=l42 lab=PULSE}
C {lab_pin.sym} 1920 -870 0 1 {name=l43 lab=mid_n}
C {lab_pin.sym} 1920 -900 0 1 {name=l44 lab=VSS}
T {minimum} 2010 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -790 0 0 {name=MNQB l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -820 0 1 {name=l45 lab=start_n}
C {lab_pin.sym} 1880 -790 0 0 {name=l46 lab=recharge}
C {lab_pin.sym} 1920 -760 0 1 {name=l47 lab=mid_n}
C {lab_pin.sym} 1920 -790 0 1 {name=l48 lab=VSS}
T {minimum} 2010 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -680 0 0 {name=MNQC l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -710 0 1 {name=l49 lab=mid_n}
C {lab_pin.sym} 1880 -680 0 0 {name=l50 lab=done_n}
C {lab_pin.sym} 1920 -650 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1920 -680 0 1 {name=l52 lab=VSS}
T {minimum} 2010 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -570 0 0 {name=MPQA l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -600 0 1 {name=l53 lab=mid_p}
C {lab_pin.sym} 1880 -570 0 0 {name=l54 lab=PULSE}
C {lab_pin.sym} 1920 -540 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1920 -570 0 1 {name=l56 lab=VDD}
T {minimum} 2010 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -460 0 0 {name=MPQB l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -490 0 1 {name=l57 lab=start_n}
C {lab_pin.sym} 1880 -460 0 0 {name=l58 lab=recharge}
C {lab_pin.sym} 1920 -430 0 1 {name=l59 lab=mid_p}
C {lab_pin.sym} 1920 -460 0 1 {name=l60 lab=VDD}
T {minimum} 2010 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -350 0 0 {name=MPQC l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -380 0 1 {name=l61 lab=start_n}
C {lab_pin.sym} 1880 -350 0 0 {name=l62 lab=done_n}
C {lab_pin.sym} 1920 -320 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1920 -350 0 1 {name=l64 lab=VDD}
T {minimum} 2010 -370 0 0 0.2 0.2 {}
T {delay line, slow on the way in and fast on reset} 2810 -990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -900 0 0 {name=MPD1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -930 0 1 {name=l65 lab=delay1}
C {lab_pin.sym} 2830 -900 0 0 {name=l66 lab=start_n}
C {lab_pin.sym} 2870 -870 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2870 -900 0 1 {name=l68 lab=VDD}
T {long, slow rise sets most of the hold-off} 2960 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 -790 0 0 {name=MND1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 -820 0 1 {name=l69 lab=delay1}
C {lab_pin.sym} 2830 -790 0 0 {name=l70 lab=start_n}
C {lab_pin.sym} 2870 -760 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2870 -790 0 1 {name=l72 lab=VSS}
T {fast reset of the line} 2960 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -680 0 0 {name=MPD2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -710 0 1 {name=l73 lab=hold_n}
C {lab_pin.sym} 2830 -680 0 0 {name=l74 lab=delay1}
C {lab_pin.sym} 2870 -650 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2870 -680 0 1 {name=l76 lab=VDD}
T {fast reset of the line} 2960 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 -570 0 0 {name=MND2 l=7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 -600 0 1 {name=l77 lab=hold_n}
C {lab_pin.sym} 2830 -570 0 0 {name=l78 lab=delay1}
C {lab_pin.sym} 2870 -540 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2870 -570 0 1 {name=l80 lab=VSS}
T {long, slow fall sets the rest of the hold-off} 2960 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -460 0 0 {name=MPD3 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -490 0 1 {name=l81 lab=done}
C {lab_pin.sym} 2830 -460 0 0 {name=l82 lab=hold_n}
C {lab_pin.sym} 2870 -430 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2870 -460 0 1 {name=l84 lab=VDD}
T {long, slow rise sets the recharge width} 2960 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 -350 0 0 {name=MND3 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 -380 0 1 {name=l85 lab=done}
C {lab_pin.sym} 2830 -350 0 0 {name=l86 lab=hold_n}
C {lab_pin.sym} 2870 -320 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2870 -350 0 1 {name=l88 lab=VSS}
T {fast reset of the line} 2960 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -240 0 0 {name=MPD4 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -270 0 1 {name=l89 lab=done_n}
C {lab_pin.sym} 2830 -240 0 0 {name=l90 lab=done}
C {lab_pin.sym} 2870 -210 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2870 -240 0 1 {name=l92 lab=VDD}
T {minimum} 2960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 -130 0 0 {name=MND4 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 -160 0 1 {name=l93 lab=done_n}
C {lab_pin.sym} 2830 -130 0 0 {name=l94 lab=done}
C {lab_pin.sym} 2870 -100 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2870 -130 0 1 {name=l96 lab=VSS}
T {minimum} 2960 -150 0 0 0.2 0.2 {}
T {recharge = hold_n low and done low} 3760 -990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -900 0 0 {name=MPR1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -930 0 1 {name=l97 lab=mid_r}
C {lab_pin.sym} 3780 -900 0 0 {name=l98 lab=hold_n}
C {lab_pin.sym} 3820 -870 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 3820 -900 0 1 {name=l100 lab=VDD}
T {series pair drives the MN3 gate in 0.2 ns} 3910 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -790 0 0 {name=MPR2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -820 0 1 {name=l101 lab=recharge}
C {lab_pin.sym} 3780 -790 0 0 {name=l102 lab=done}
C {lab_pin.sym} 3820 -760 0 1 {name=l103 lab=mid_r}
C {lab_pin.sym} 3820 -790 0 1 {name=l104 lab=VDD}
T {series pair drives the MN3 gate in 0.2 ns} 3910 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -680 0 0 {name=MNR1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -710 0 1 {name=l105 lab=recharge}
C {lab_pin.sym} 3780 -680 0 0 {name=l106 lab=hold_n}
C {lab_pin.sym} 3820 -650 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3820 -680 0 1 {name=l108 lab=VSS}
T {minimum} 3910 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -570 0 0 {name=MNR2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -600 0 1 {name=l109 lab=recharge}
C {lab_pin.sym} 3780 -570 0 0 {name=l110 lab=done}
C {lab_pin.sym} 3820 -540 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3820 -570 0 1 {name=l112 lab=VSS}
T {minimum} 3910 -590 0 0 0.2 0.2 {}
T {The recharge request stays asserted while the anode is high after each pulse, so the line fires another fixed-width pulse every hold-off until the anode is down. A photon during the recharge pulse can only delay the re-arm.} -40 40 0 0 0.25 0.25 {}
T {The request also holds itself while recharge is high, so a PULSE that falls early never cuts the pulse short.} -40 80 0 0 0.25 0.25 {}
C {iopin.sym} -40 -1080 0 0 {name=p1 lab=ANODE}
C {opin.sym} 120 -1080 0 0 {name=p2 lab=PULSE}
C {iopin.sym} 280 -1080 0 0 {name=p3 lab=VDD}
C {iopin.sym} 440 -1080 0 0 {name=p4 lab=VSS}
