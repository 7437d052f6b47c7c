v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica.sch  Column replica bias for VG and VC} -40 -360 0 0 0.4 0.4 {}
T {bias mirror from IREP} -40 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MNREF w=20u l=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=IREP}
C {lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {reference diode for IREP = 20 uA, legs take 10 uA per 10u finger} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=MNGT w=10u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l5 sig_type=std_logic lab=GREF}
C {lab_pin.sym} 280 -120 0 0 {name=l6 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 320 -90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=MNXG w=40u l=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l9 sig_type=std_logic lab=XG}
C {lab_pin.sym} 580 -120 0 0 {name=l10 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 620 -90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -120 0 0 {name=MNPB w=10u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 880 -120 0 0 {name=l14 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 920 -90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -120 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -120 0 0 {name=MNVC w=60u l=8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l17 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1180 -120 0 0 {name=l18 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 1220 -90 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -120 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {sinks copies plus MPF standing current} 1260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 60 0 0 {name=MPB w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 60 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 90 0 1 {name=l23 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 60 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 60 0 0 {name=MPC w=80u l=5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 60 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 90 0 1 {name=l27 sig_type=std_logic lab=XC}
C {lab_pin.sym} 1220 60 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {sets the copies current, 4 x IREP} 1260 40 0 0 0.2 0.2 {}
T {VG from VDD less R1 times IREP} -40 220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=R1 w=0.5u l=77u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 310 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 370 0 0 {name=l30 sig_type=std_logic lab=GT}
T {about 40 kOhm, VG = VDD - R1 x IREP} 60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPD w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l31 sig_type=std_logic lab=GT}
C {lab_pin.sym} -20 500 0 0 {name=l32 sig_type=std_logic lab=GREF}
C {lab_pin.sym} 20 530 0 1 {name=l33 sig_type=std_logic lab=GREF}
C {lab_pin.sym} 20 500 0 1 {name=l34 sig_type=std_logic lab=GT}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MPS w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l35 sig_type=std_logic lab=VG}
C {lab_pin.sym} 280 500 0 0 {name=l36 sig_type=std_logic lab=GREF}
C {lab_pin.sym} 320 530 0 1 {name=l37 sig_type=std_logic lab=XG}
C {lab_pin.sym} 320 500 0 1 {name=l38 sig_type=std_logic lab=VG}
T {same current density as MPD, so VG sits at GT} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MPP w=8u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l40 sig_type=std_logic lab=XG}
C {lab_pin.sym} 620 530 0 1 {name=l41 sig_type=std_logic lab=VGD}
C {lab_pin.sym} 620 500 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {narrow so XG stays low enough to keep MPS saturated; its drain VGD meets the VG line at the column, so the loop can be broken there} 660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 340 0 0 {name=RZG w=0.5u l=30u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 900 310 0 0 {name=l43 sig_type=std_logic lab=XG}
C {lab_pin.sym} 900 370 0 0 {name=l44 sig_type=std_logic lab=ZG}
T {zero of the VG loop} 960 320 0 0 0.2 0.2 {}
T {CVG1 to CVG7, about 7 pF; Cp on VG and the WIN precharge leave little for it to hold} 1700 680 0 0 0.2 0.2 {}
T {VC one copy Vgs below VG} -40 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 0 0 {name=MNC w=5u l=1u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l55 sig_type=std_logic lab=XC}
C {lab_pin.sym} -20 820 0 0 {name=l56 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 850 0 1 {name=l57 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 820 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {five fingers of 1u/1u like MNT at 8 uA each, so Vod is large against the drain shift of MNT} 60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 820 0 0 {name=MPF w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 820 0 0 {name=l60 sig_type=std_logic lab=XC}
C {lab_pin.sym} 320 850 0 1 {name=l61 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 320 820 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {feeds VC through VCD, backs off as pixels return charge} 360 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 660 0 0 {name=RZC w=0.5u l=86u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 630 0 0 {name=l63 sig_type=std_logic lab=XC}
C {lab_pin.sym} 600 690 0 0 {name=l64 sig_type=std_logic lab=ZC}
T {zero of the VC loop} 660 640 0 0 0.2 0.2 {}
T {CVC1 to CVC7, about 7 pF from VC to VG, so VC moves with VG} 1700 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 500 0 0 {name=CZG1 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l71 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 1700 530 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1780 500 0 0 {name=CZG2 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1780 470 0 0 {name=l73 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 1780 530 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1860 500 0 0 {name=CZG3 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1860 470 0 0 {name=l75 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 1860 530 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1940 500 0 0 {name=CZG4 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1940 470 0 0 {name=l77 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 1940 530 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2020 500 0 0 {name=CZG5 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l79 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 2020 530 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2100 500 0 0 {name=CZG6 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l81 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 2100 530 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2180 500 0 0 {name=CZG7 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2180 470 0 0 {name=l83 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 2180 530 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2260 500 0 0 {name=CZG8 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2260 470 0 0 {name=l85 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 2260 530 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2340 500 0 0 {name=CZG9 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2340 470 0 0 {name=l87 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 2340 530 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1700 620 0 0 {name=CVG1 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 590 0 0 {name=l89 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1700 650 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1780 620 0 0 {name=CVG2 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1780 590 0 0 {name=l91 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1780 650 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1860 620 0 0 {name=CVG3 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1860 590 0 0 {name=l93 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1860 650 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1940 620 0 0 {name=CVG4 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1940 590 0 0 {name=l95 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1940 650 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2020 620 0 0 {name=CVG5 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2020 590 0 0 {name=l97 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2020 650 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2100 620 0 0 {name=CVG6 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 590 0 0 {name=l99 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2100 650 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2180 620 0 0 {name=CVG7 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2180 590 0 0 {name=l101 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2180 650 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1700 820 0 0 {name=CZC1 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 790 0 0 {name=l103 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 1700 850 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1780 820 0 0 {name=CZC2 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1780 790 0 0 {name=l105 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 1780 850 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1860 820 0 0 {name=CZC3 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1860 790 0 0 {name=l107 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 1860 850 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1700 940 0 0 {name=CVC1 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 910 0 0 {name=l109 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1700 970 0 0 {name=l110 sig_type=std_logic lab=VC}
C {sg13g2_pr/cap_cmim.sym} 1780 940 0 0 {name=CVC2 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1780 910 0 0 {name=l111 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1780 970 0 0 {name=l112 sig_type=std_logic lab=VC}
C {sg13g2_pr/cap_cmim.sym} 1860 940 0 0 {name=CVC3 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1860 910 0 0 {name=l113 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1860 970 0 0 {name=l114 sig_type=std_logic lab=VC}
C {sg13g2_pr/cap_cmim.sym} 1940 940 0 0 {name=CVC4 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1940 910 0 0 {name=l115 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1940 970 0 0 {name=l116 sig_type=std_logic lab=VC}
C {sg13g2_pr/cap_cmim.sym} 2020 940 0 0 {name=CVC5 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2020 910 0 0 {name=l117 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2020 970 0 0 {name=l118 sig_type=std_logic lab=VC}
C {sg13g2_pr/cap_cmim.sym} 2100 940 0 0 {name=CVC6 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 910 0 0 {name=l119 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2100 970 0 0 {name=l120 sig_type=std_logic lab=VC}
C {sg13g2_pr/cap_cmim.sym} 2180 940 0 0 {name=CVC7 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2180 910 0 0 {name=l121 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2180 970 0 0 {name=l122 sig_type=std_logic lab=VC}
T {MIMs are split into 26 um x 27 um pieces so the replica fits the 32 um column pitch} 1700 400 0 0 0.2 0.2 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=IREP}
C {opin.sym} 80 -300 0 0 {name=p2 lab=VG}
C {opin.sym} 200 -300 0 0 {name=p3 lab=VC}
C {iopin.sym} 320 -300 0 0 {name=p4 lab=VDD}
C {iopin.sym} 440 -300 0 0 {name=p5 lab=VSS}
C {opin.sym} 560 -300 0 0 {name=p6 lab=VGD}
C {opin.sym} 680 -300 0 0 {name=p7 lab=VCD}
