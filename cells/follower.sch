v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower.sch  Pixel source follower with row select} -40 -360 0 0 0.4 0.4 {}
T {long channel keeps Vov up so MNSEL stays in triode at OUT = VDD} 180 -150 0 0 0.2 0.2 {}
T {W/L 13 times that of MNSF, its drop lowers the gain near the top about as much as the body effect raises it} 180 -30 0 0 0.2 0.2 {}
T {Body of MNSF stays at VSS. A source-tied isolated p-well would lift COL to within a Vth of SEL and clip the first counts.} -40 160 0 0 0.2 0.2 {}
N -20 -220 120 -220 {lab=VDD}
N 120 -220 120 -170 {lab=VDD}
N -20 -140 80 -140 {lab=OUT}
N -20 -20 80 -20 {lab=SEL}
N 120 -110 120 -50 {lab=FS}
N 120 10 120 60 {lab=COL}
N 120 60 300 60 {lab=COL}
N 120 -140 130 -140 {lab=VSS}
N 130 -140 130 100 {lab=VSS}
N 120 -20 130 -20 {lab=VSS}
N 130 -20 130 100 {lab=VSS}
N -20 100 130 100 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -140 0 0 {name=MNSF w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -20 0 0 {name=MNSEL w=8u l=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} -20 -140 0 0 {name=p1 lab=OUT}
C {ipin.sym} -20 -20 0 0 {name=p2 lab=SEL}
C {opin.sym} 300 60 0 0 {name=p3 lab=COL}
C {iopin.sym} -20 -220 0 1 {name=p4 lab=VDD}
C {iopin.sym} -20 100 0 1 {name=p5 lab=VSS}
C {lab_wire.sym} 120 -80 0 0 {name=l1 sig_type=std_logic lab=FS}
