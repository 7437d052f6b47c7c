v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colload.sch  Column current-source load, 10 uA} -40 -360 0 0 0.4 0.4 {}
T {reference diode fed by IBN} -120 40 0 0 0.2 0.2 {}
T {Vov near 0.12 V keeps 10 uA within 3% down to COL = 0.3 V} 340 40 0 0 0.2 0.2 {}
N 120 0 280 0 {lab=IBN}
N -40 -100 80 -100 {lab=IBN}
N 80 -100 80 -30 {lab=IBN}
N 80 -60 140 -60 {lab=IBN}
N 140 -60 140 0 {lab=IBN}
N -40 100 330 100 {lab=VSS}
N 80 30 80 100 {lab=VSS}
N 80 0 70 0 {lab=VSS}
N 70 0 70 100 {lab=VSS}
N 320 30 320 100 {lab=VSS}
N 320 0 330 0 {lab=VSS}
N 330 0 330 100 {lab=VSS}
N 320 -30 320 -100 {lab=COL}
N 320 -100 420 -100 {lab=COL}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 1 {name=MNLREF w=40u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNL w=40u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {iopin.sym} 420 -100 0 0 {name=p1 lab=COL}
C {ipin.sym} -40 -100 0 0 {name=p2 lab=IBN}
C {iopin.sym} -40 100 0 1 {name=p3 lab=VSS}
