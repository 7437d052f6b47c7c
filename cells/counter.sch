v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {counter.sch  Charge-transfer counter with Cp reset} -40 -420 0 0 0.4 0.4 {}
T {reset and transfer path} -40 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -100 0 0 {name=MPRST w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -70 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -100 0 0 {name=l2 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 60 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {long L holds its off-current on OUT to a few pA at 105 C} 110 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -100 0 0 {name=MPT w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -70 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 -100 0 0 {name=l6 sig_type=std_logic lab=WIN_N}
C {lab_pin.sym} 580 -130 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {narrow, so the channel charge it leaves on b at turn-off keeps b below VDD + 0.2 V} 630 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 60 0 0 {name=MNT w=2u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 60 0 0 {name=l10 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 60 90 0 1 {name=l11 sig_type=std_logic lab=c}
C {lab_pin.sym} 60 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W/L 2u/1u as two 1u/1u fingers, the finger that the replica copies at 8 uA each} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=MNR w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l13 sig_type=std_logic lab=c}
C {lab_pin.sym} 540 60 0 0 {name=l14 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 580 90 0 1 {name=l15 sig_type=std_logic lab=VC}
C {lab_pin.sym} 580 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {settles c to 0.1 percent of Vod within 2 ns after CRST rises} 630 40 0 0 0.2 0.2 {}
T {capacitors} 1000 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -100 0 0 {name=Cp model=cap_cmim w=2.6u l=1.73u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -130 0 1 {name=l21 sig_type=std_logic lab=c}
C {lab_pin.sym} 1080 -70 0 1 {name=l22 sig_type=std_logic lab=VG}
T {about 7 fF to VG, flat to fit beside C; its share of the step follows VG - VC before the window and not VG sagging inside it} 1150 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 0 0 {name=C model=cap_cmim w=23.7u l=23.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1600 -70 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {0.85 pF integration capacitor; with the drawn wiring on c it sets the step near 3.6 mV} 1670 -120 0 0 0.2 0.2 {}
C {ipin.sym} 1400 -400 0 0 {name=p1 lab=WIN}
C {ipin.sym} 1520 -400 0 0 {name=p2 lab=WIN_N}
C {ipin.sym} 1640 -400 0 0 {name=p3 lab=CRST}
C {ipin.sym} 1760 -400 0 0 {name=p4 lab=RST_N}
C {iopin.sym} 1880 -400 0 0 {name=p5 lab=VC}
C {opin.sym} 2000 -400 0 0 {name=p6 lab=OUT}
C {iopin.sym} 2120 -400 0 0 {name=p7 lab=VDD}
C {iopin.sym} 2240 -400 0 0 {name=p8 lab=VSS}
C {iopin.sym} 2360 -400 0 0 {name=p9 lab=VG}
