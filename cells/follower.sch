v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower.sch  Pixel source follower with row select} -40 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNSF w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=FS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {long channel keeps Vov up so MNSEL stays in triode at OUT = VDD} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNSEL w=8u l=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=FS}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=COL}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W/L 13 times that of MNSF, its drop lowers the gain near the top about as much as the body effect raises it} 60 140 0 0 0.2 0.2 {}
T {Body of MNSF stays at VSS. A source-tied isolated p-well would lift COL to within a Vth of SEL and clip the first counts.} -40 280 0 0 0.2 0.2 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=OUT}
C {ipin.sym} 80 -300 0 0 {name=p2 lab=SEL}
C {opin.sym} 200 -300 0 0 {name=p3 lab=COL}
C {iopin.sym} 320 -300 0 0 {name=p4 lab=VDD}
C {iopin.sym} 440 -300 0 0 {name=p5 lab=VSS}
