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
T {zero of the VG loop, phase margin above 65 degrees at every corner} 960 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=CZG1 w=56.6u l=56.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l45 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 900 530 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1100 500 0 0 {name=CVG1 w=70u l=70u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=l47 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1100 530 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {about 7 pF; Cp on VG and the WIN precharge leave little for it to hold} 1100 580 0 0 0.2 0.2 {}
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
T {zero of the VC loop, phase margin above 85 degrees} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 820 0 0 {name=CZC w=45u l=45u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 790 0 0 {name=l65 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 600 850 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 820 0 0 {name=CVC1 w=70u l=70u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 790 0 0 {name=l67 sig_type=std_logic lab=VG}
C {lab_pin.sym} 800 850 0 0 {name=l68 sig_type=std_logic lab=VC}
T {about 7 pF from VC to VG, so VC moves with VG} 800 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CZG2 w=56.6u l=56.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l69 sig_type=std_logic lab=ZG}
C {lab_pin.sym} 1000 530 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {two halves, each under the kit's largest MIM} 900 590 0 0 0.2 0.2 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=IREP}
C {opin.sym} 80 -300 0 0 {name=p2 lab=VG}
C {opin.sym} 200 -300 0 0 {name=p3 lab=VC}
C {iopin.sym} 320 -300 0 0 {name=p4 lab=VDD}
C {iopin.sym} 440 -300 0 0 {name=p5 lab=VSS}
C {opin.sym} 560 -300 0 0 {name=p6 lab=VGD}
C {opin.sym} 680 -300 0 0 {name=p7 lab=VCD}
