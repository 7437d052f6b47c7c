v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colload.sch  Column current-source load, 10 uA} -40 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNLREF w=40u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {reference diode fed by IBN} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MNL w=40u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=COL}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Vov near 0.12 V keeps 10 uA within 3% down to COL = 0.3 V} 300 -20 0 0 0.2 0.2 {}
C {iopin.sym} -40 -300 0 0 {name=p1 lab=COL}
C {ipin.sym} 80 -300 0 0 {name=p2 lab=IBN}
C {iopin.sym} 200 -300 0 0 {name=p3 lab=VSS}
