v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper.sch  One-shot transfer window with break-before-make} -40 -420 0 0 0.4 0.4 {}
T {edge detector} -40 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -100 0 0 {name=MP1 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -70 0 1 {name=l1 sig_type=std_logic lab=pulse_inv}
C {lab_pin.sym} 20 -100 0 0 {name=l2 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 60 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -100 0 0 {name=MN1 w=0.3u l=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -130 0 1 {name=l5 sig_type=std_logic lab=pulse_inv}
C {lab_pin.sym} 540 -100 0 0 {name=l6 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 580 -70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {long L gives the slow falling edge that sets the set pulse width} 630 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 60 0 0 {name=MP2 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l9 sig_type=std_logic lab=pulse_late}
C {lab_pin.sym} 20 60 0 0 {name=l10 sig_type=std_logic lab=pulse_inv}
C {lab_pin.sym} 60 30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {slow rise} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=MN2 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l13 sig_type=std_logic lab=pulse_late}
C {lab_pin.sym} 540 60 0 0 {name=l14 sig_type=std_logic lab=pulse_inv}
C {lab_pin.sym} 580 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 220 0 0 {name=MP3 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 250 0 1 {name=l17 sig_type=std_logic lab=pulse_late_n}
C {lab_pin.sym} 20 220 0 0 {name=l18 sig_type=std_logic lab=pulse_late}
C {lab_pin.sym} 60 190 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 220 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 220 0 0 {name=MN3 w=0.3u l=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l21 sig_type=std_logic lab=pulse_late_n}
C {lab_pin.sym} 540 220 0 0 {name=l22 sig_type=std_logic lab=pulse_late}
C {lab_pin.sym} 580 250 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 220 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {slow fall, while the rising paths are fast so it rearms within 1.5 ns} 630 200 0 0 0.2 0.2 {}
T {set gate} 1000 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -100 0 0 {name=MP4 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -70 0 1 {name=l25 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1060 -100 0 0 {name=l26 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 1100 -130 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=MP5 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l29 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1580 -100 0 0 {name=l30 sig_type=std_logic lab=pulse_late_n}
C {lab_pin.sym} 1620 -130 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 60 0 0 {name=MP6 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 90 0 1 {name=l33 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1060 60 0 0 {name=l34 sig_type=std_logic lab=EXP}
C {lab_pin.sym} 1100 30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 60 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 60 0 0 {name=MN4 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l37 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1580 60 0 0 {name=l38 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 1620 90 0 1 {name=l39 sig_type=std_logic lab=set_mid1}
C {lab_pin.sym} 1620 60 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=MN5 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l41 sig_type=std_logic lab=set_mid1}
C {lab_pin.sym} 1060 220 0 0 {name=l42 sig_type=std_logic lab=pulse_late_n}
C {lab_pin.sym} 1100 250 0 1 {name=l43 sig_type=std_logic lab=set_mid2}
C {lab_pin.sym} 1100 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 220 0 0 {name=MN6 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l45 sig_type=std_logic lab=set_mid2}
C {lab_pin.sym} 1580 220 0 0 {name=l46 sig_type=std_logic lab=EXP}
C {lab_pin.sym} 1620 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {EXP low blocks a new window only} 1670 200 0 0 0.2 0.2 {}
T {window latch} 2040 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -100 0 0 {name=MP7 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -70 0 1 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 2100 -100 0 0 {name=l50 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2140 -130 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 -100 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {wide, so a 0.6 ns set pulse flips the latch against the wiring on q} 2190 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -100 0 0 {name=MP8 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -70 0 1 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 2620 -100 0 0 {name=l54 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2660 -130 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 -100 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 60 0 0 {name=MN7 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 2100 60 0 0 {name=l58 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2140 90 0 1 {name=l59 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 2140 60 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 60 0 0 {name=MN8 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 30 0 1 {name=l61 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 2620 60 0 0 {name=l62 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2660 90 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 60 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 220 0 0 {name=MP9 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 250 0 1 {name=l65 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2100 220 0 0 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 2140 190 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 220 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 220 0 0 {name=MP10 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 250 0 1 {name=l69 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2620 220 0 0 {name=l70 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2660 190 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 220 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 380 0 0 {name=MN9 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 350 0 1 {name=l73 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2100 380 0 0 {name=l74 sig_type=std_logic lab=q}
C {lab_pin.sym} 2140 410 0 1 {name=l75 sig_type=std_logic lab=qn_stack}
C {lab_pin.sym} 2140 380 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 380 0 0 {name=MN10 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 350 0 1 {name=l77 sig_type=std_logic lab=qn_stack}
C {lab_pin.sym} 2620 380 0 0 {name=l78 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2660 410 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 380 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {break-before-make outputs} -40 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1300 0 0 {name=MP11 w=0.4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1330 0 1 {name=l81 sig_type=std_logic lab=crst_stack}
C {lab_pin.sym} 20 1300 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 60 1270 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1300 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1300 0 0 {name=MP12 w=0.4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1330 0 1 {name=l85 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 540 1300 0 0 {name=l86 sig_type=std_logic lab=win_n_inv}
C {lab_pin.sym} 580 1270 0 1 {name=l87 sig_type=std_logic lab=crst_stack}
C {lab_pin.sym} 580 1300 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {CRST rises only after WIN_N is high} 630 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1460 0 0 {name=MN11 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1430 0 1 {name=l89 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 20 1460 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 60 1490 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1460 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1460 0 0 {name=MN12 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1430 0 1 {name=l93 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 540 1460 0 0 {name=l94 sig_type=std_logic lab=win_n_inv}
C {lab_pin.sym} 580 1490 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1460 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1620 0 0 {name=MP13 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1650 0 1 {name=l97 sig_type=std_logic lab=armed_stack}
C {lab_pin.sym} 20 1620 0 0 {name=l98 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 60 1590 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1620 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1620 0 0 {name=MP14 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1650 0 1 {name=l101 sig_type=std_logic lab=armed}
C {lab_pin.sym} 540 1620 0 0 {name=l102 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 580 1590 0 1 {name=l103 sig_type=std_logic lab=armed_stack}
C {lab_pin.sym} 580 1620 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1780 0 0 {name=MN13 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1750 0 1 {name=l105 sig_type=std_logic lab=armed}
C {lab_pin.sym} 20 1780 0 0 {name=l106 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 60 1810 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1780 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1780 0 0 {name=MN14 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1750 0 1 {name=l109 sig_type=std_logic lab=armed}
C {lab_pin.sym} 540 1780 0 0 {name=l110 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 580 1810 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1780 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1940 0 0 {name=MP15 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1970 0 1 {name=l113 sig_type=std_logic lab=winn_stack}
C {lab_pin.sym} 20 1940 0 0 {name=l114 sig_type=std_logic lab=armed}
C {lab_pin.sym} 60 1910 0 1 {name=l115 sig_type=std_logic lab=winn_top}
C {lab_pin.sym} 60 1940 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1940 0 0 {name=MP16 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1970 0 1 {name=l117 sig_type=std_logic lab=WIN_N}
C {lab_pin.sym} 540 1940 0 0 {name=l118 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 580 1910 0 1 {name=l119 sig_type=std_logic lab=winn_stack}
C {lab_pin.sym} 580 1940 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {weak pull-up: slow WIN_N rise keeps b low} 630 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2100 0 0 {name=MN15 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2070 0 1 {name=l121 sig_type=std_logic lab=WIN_N}
C {lab_pin.sym} 20 2100 0 0 {name=l122 sig_type=std_logic lab=armed}
C {lab_pin.sym} 60 2130 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 2100 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2100 0 0 {name=MN16 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2070 0 1 {name=l125 sig_type=std_logic lab=WIN_N}
C {lab_pin.sym} 540 2100 0 0 {name=l126 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 580 2130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2100 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2260 0 0 {name=MP17 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2290 0 1 {name=l129 sig_type=std_logic lab=win_n_inv}
C {lab_pin.sym} 20 2260 0 0 {name=l130 sig_type=std_logic lab=WIN_N}
C {lab_pin.sym} 60 2230 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 2260 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2260 0 0 {name=MN17 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2230 0 1 {name=l133 sig_type=std_logic lab=win_n_inv}
C {lab_pin.sym} 540 2260 0 0 {name=l134 sig_type=std_logic lab=WIN_N}
C {lab_pin.sym} 580 2290 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2260 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {WIN driver from VG} 1000 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1300 0 0 {name=MP18 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1330 0 1 {name=l137 sig_type=std_logic lab=win_req_n}
C {lab_pin.sym} 1060 1300 0 0 {name=l138 sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 1270 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 1300 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1300 0 0 {name=MP19 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 1 {name=l141 sig_type=std_logic lab=win_req_n}
C {lab_pin.sym} 1580 1300 0 0 {name=l142 sig_type=std_logic lab=win_n_inv}
C {lab_pin.sym} 1620 1270 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1300 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1460 0 0 {name=MN18 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1430 0 1 {name=l145 sig_type=std_logic lab=win_req_n}
C {lab_pin.sym} 1060 1460 0 0 {name=l146 sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 1490 0 1 {name=l147 sig_type=std_logic lab=win_req_stack}
C {lab_pin.sym} 1100 1460 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1460 0 0 {name=MN19 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l149 sig_type=std_logic lab=win_req_stack}
C {lab_pin.sym} 1580 1460 0 0 {name=l150 sig_type=std_logic lab=win_n_inv}
C {lab_pin.sym} 1620 1490 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1460 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1620 0 0 {name=MP20 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1650 0 1 {name=l153 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 1060 1620 0 0 {name=l154 sig_type=std_logic lab=win_late_n}
C {lab_pin.sym} 1100 1590 0 1 {name=l155 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1100 1620 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {tops WIN up to VG after the precharge; source at VG and well at VDD, so it is off with its gate at VDD} 1150 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1620 0 0 {name=MN20 w=0.6u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 1 {name=l157 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 1580 1620 0 0 {name=l158 sig_type=std_logic lab=win_req_n}
C {lab_pin.sym} 1620 1650 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1620 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {window timer} 2040 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 1300 0 0 {name=MP21 w=0.4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1330 0 1 {name=l161 sig_type=std_logic lab=timer_top}
C {lab_pin.sym} 2100 1300 0 0 {name=l162 sig_type=std_logic lab=WIN_N}
C {lab_pin.sym} 2140 1270 0 1 {name=l163 sig_type=std_logic lab=timer_src}
C {lab_pin.sym} 2140 1300 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2640 1300 0 0 {name=RT w=0.5e-6 l=196e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1270 0 1 {name=l165 sig_type=std_logic lab=timer_top}
C {lab_pin.sym} 2640 1330 0 1 {name=l166 sig_type=std_logic lab=timer}
T {with the wiring on timer and timer_top it sets tw near 3.7 ns after extraction; rppd spreads 10 percent with a small temperature coefficient} 2710 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 1460 0 0 {name=MN21 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1430 0 1 {name=l167 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2100 1460 0 0 {name=l168 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2140 1490 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 1460 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {q_n discharges the timer as soon as the latch resets} 2190 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 1460 0 0 {name=MN23 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1430 0 1 {name=l171 sig_type=std_logic lab=timer_top}
C {lab_pin.sym} 2620 1460 0 0 {name=l172 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2660 1490 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 1460 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {drains RT from both ends so a window 7 ns later starts from zero} 2710 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 1620 0 0 {name=MP22 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1650 0 1 {name=l175 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2100 1620 0 0 {name=l176 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2140 1590 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 1620 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {long L limits crowbar on the slow ramp} 2190 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 1620 0 0 {name=MN22 w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1590 0 1 {name=l179 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2620 1620 0 0 {name=l180 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2660 1650 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 1620 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {reset holds b at OUT} -40 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2500 0 0 {name=MP23 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2530 0 1 {name=l183 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 2500 0 0 {name=l184 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 60 2470 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 2500 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2500 0 0 {name=MN24 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2470 0 1 {name=l187 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 2500 0 0 {name=l188 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 580 2530 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2500 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2500 0 0 {name=MP24 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2530 0 1 {name=l191 sig_type=std_logic lab=winn_top}
C {lab_pin.sym} 1060 2500 0 0 {name=l192 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1100 2470 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 2500 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {third device of the weak WIN_N pull-up} 1150 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2500 0 0 {name=MN25 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2470 0 1 {name=l195 sig_type=std_logic lab=WIN_N}
C {lab_pin.sym} 1580 2500 0 0 {name=l196 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 2530 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2500 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {WIN_N low in reset keeps MPT on, so b follows OUT to VDD} 1670 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 2500 0 0 {name=MP25 w=1.2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2530 0 1 {name=l199 sig_type=std_logic lab=timer_src}
C {lab_pin.sym} 2100 2500 0 0 {name=l200 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2140 2470 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 2500 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {cuts the timer crowbar while WIN_N is held low} 2190 2480 0 0 0.2 0.2 {}
T {WIN precharge from VDD} -40 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2800 0 0 {name=MP26 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2830 0 1 {name=l203 sig_type=std_logic lab=win_req}
C {lab_pin.sym} 20 2800 0 0 {name=l204 sig_type=std_logic lab=win_req_n}
C {lab_pin.sym} 60 2770 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 2800 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2800 0 0 {name=MN26 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2770 0 1 {name=l207 sig_type=std_logic lab=win_req}
C {lab_pin.sym} 540 2800 0 0 {name=l208 sig_type=std_logic lab=win_req_n}
C {lab_pin.sym} 580 2830 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2800 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2800 0 0 {name=MN27 w=4u l=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2770 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2800 0 0 {name=l212 sig_type=std_logic lab=win_req}
C {lab_pin.sym} 1100 2830 0 1 {name=l213 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 1100 2800 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {source follower lifts WIN to about VDD - Vth from VDD, so the column draws only the rest from VG} 1150 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2800 0 0 {name=MP27 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 1 {name=l215 sig_type=std_logic lab=win_late_n}
C {lab_pin.sym} 1580 2800 0 0 {name=l216 sig_type=std_logic lab=win_req}
C {lab_pin.sym} 1620 2770 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2800 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 2800 0 0 {name=MP28 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2830 0 1 {name=l219 sig_type=std_logic lab=win_late_n}
C {lab_pin.sym} 2100 2800 0 0 {name=l220 sig_type=std_logic lab=q}
C {lab_pin.sym} 2140 2770 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 2800 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2960 0 0 {name=MN28 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2930 0 1 {name=l223 sig_type=std_logic lab=win_late_n}
C {lab_pin.sym} 20 2960 0 0 {name=l224 sig_type=std_logic lab=win_req}
C {lab_pin.sym} 60 2990 0 1 {name=l225 sig_type=std_logic lab=late_stack}
C {lab_pin.sym} 60 2960 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {NAND of win_req and q: MP20 turns on after the precharge and off as soon as q falls} 110 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2960 0 0 {name=MN29 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2930 0 1 {name=l227 sig_type=std_logic lab=late_stack}
C {lab_pin.sym} 540 2960 0 0 {name=l228 sig_type=std_logic lab=q}
C {lab_pin.sym} 580 2990 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2960 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {ipin.sym} 1400 -400 0 0 {name=p1 lab=PULSE}
C {ipin.sym} 1520 -400 0 0 {name=p2 lab=EXP}
C {opin.sym} 1640 -400 0 0 {name=p3 lab=WIN}
C {opin.sym} 1760 -400 0 0 {name=p4 lab=WIN_N}
C {opin.sym} 1880 -400 0 0 {name=p5 lab=CRST}
C {iopin.sym} 2000 -400 0 0 {name=p6 lab=VG}
C {iopin.sym} 2120 -400 0 0 {name=p7 lab=VDD}
C {iopin.sym} 2240 -400 0 0 {name=p8 lab=VSS}
C {ipin.sym} 2360 -400 0 0 {name=p9 lab=RST_N}
