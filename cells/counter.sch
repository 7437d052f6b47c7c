v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {counter.sch  Charge-transfer counter with Cp reset} -40 -420 0 0 0.4 0.4 {}
T {reset and transfer path} -40 -370 0 0 0.3 0.3 {}
T {long L holds its off-current on OUT to a few pA at 105 C} 210 -250 0 0 0.2 0.2 {}
T {narrow, so the channel charge it leaves on b at turn-off keeps b below VDD + 0.2 V} 210 -130 0 0 0.2 0.2 {}
T {W/L 2u/1u as two 1u/1u fingers, the finger that the replica copies at 6.7 uA each} 210 -10 0 0 0.2 0.2 {}
T {settles c to 0.1 percent of Vod within 2 ns after CRST rises} 210 110 0 0 0.2 0.2 {}
T {capacitors} 720 -260 0 0 0.3 0.3 {}
T {about 7 fF to VG, flat to fit beside C; its share of the step follows VG - VC before the window and not VG sagging inside it} 860 180 0 0 0.2 0.2 {}
T {0.85 pF integration capacitor; with the drawn wiring on c it sets the step near 3.6 mV} 860 -110 0 0 0.2 0.2 {}
N -60 -300 130 -300 {lab=VDD}
N -60 300 130 300 {lab=VSS}
N 120 -270 120 -300 {lab=VDD}
N 120 -120 130 -120 {lab=VDD}
N 130 -120 130 -300 {lab=VDD}
N 120 -240 130 -240 {lab=VDD}
N 120 0 130 0 {lab=VSS}
N 130 0 130 300 {lab=VSS}
N 120 120 130 120 {lab=VSS}
N -60 -240 80 -240 {lab=RST_N}
N -60 -120 80 -120 {lab=WIN_N}
N -60 0 80 0 {lab=WIN}
N -60 120 80 120 {lab=CRST}
N 120 -210 120 -150 {lab=OUT}
N 120 -180 760 -180 {lab=OUT}
N 760 -180 760 -130 {lab=OUT}
N 760 -180 920 -180 {lab=OUT}
N 760 -70 760 -40 {lab=VSS}
N 120 -90 120 -30 {lab=b}
N 120 30 120 90 {lab=c}
N 120 60 760 60 {lab=c}
N 760 60 760 160 {lab=c}
N 760 220 760 250 {lab=VG}
N 760 250 920 250 {lab=VG}
N 120 150 120 200 {lab=VC}
N 120 200 -60 200 {lab=VC}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -240 0 0 {name=MPRST w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -120 0 0 {name=MPT w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MNT w=2u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 120 0 0 {name=MNR w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 190 0 0 {name=Cp model=cap_cmim w=2.6u l=1.73u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -100 0 0 {name=C model=cap_cmim w=23.7u l=23.7u m=1 spiceprefix=X}
C {ipin.sym} -60 0 0 0 {name=p1 lab=WIN}
C {ipin.sym} -60 -120 0 0 {name=p2 lab=WIN_N}
C {ipin.sym} -60 120 0 0 {name=p3 lab=CRST}
C {ipin.sym} -60 -240 0 0 {name=p4 lab=RST_N}
C {iopin.sym} -60 200 0 1 {name=p5 lab=VC}
C {opin.sym} 920 -180 0 0 {name=p6 lab=OUT}
C {iopin.sym} -60 -300 0 1 {name=p7 lab=VDD}
C {iopin.sym} -60 300 0 1 {name=p8 lab=VSS}
C {iopin.sym} 920 250 0 0 {name=p9 lab=VG}
C {gnd.sym} 760 -40 0 0 {name=l1 lab=VSS global=false}
C {lab_wire.sym} 120 -60 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_wire.sym} 200 60 0 0 {name=l3 sig_type=std_logic lab=c}
