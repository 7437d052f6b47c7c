v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica.sch  Column replica bias for VG and VC} -40 -300 0 0 0.4 0.4 {}
T {bias mirror from IREP} -40 -200 0 0 0.3 0.3 {}
T {reference diode for IREP = 20 uA, legs take 10 uA per 10u finger} 210 390 0 0 0.2 0.2 {}
T {sinks copies plus MPF standing current} 3660 390 0 0 0.2 0.2 {}
T {sets the copies current, 2 x IREP} 3660 90 0 0 0.2 0.2 {}
T {VG from VDD less R1 times IREP} 540 -200 0 0 0.3 0.3 {}
T {about 40 kOhm, VG = VDD - R1 x IREP} 750 90 0 0 0.2 0.2 {}
T {same current density as MPD, so VG sits at GT} 1460 210 0 0 0.2 0.2 {}
T {narrow so XG stays low enough to keep MPS saturated; its drain VGD meets the VG line at the column, so the loop can be broken there} 1960 90 0 0 0.2 0.2 {}
T {zero of the VG loop} 2430 370 0 0 0.2 0.2 {}
T {CVG1 to CVG7, about 7 pF; Cp on VG and the WIN precharge leave little for it to hold} 5690 340 0 0 0.2 0.2 {}
T {VC one copy Vgs and the drop on RS below VG} 3490 -200 0 0 0.3 0.3 {}
T {six fingers of 1u/1u like MNT at 6.7 uA each, so Vod is large against the drain shift of MNT} 3660 240 0 0 0.2 0.2 {}
T {about 800 Ohm, 32 mV of Vod that barely moves with temperature, so Vod spreads less from cold to hot} 3660 310 0 0 0.2 0.2 {}
T {feeds VC through VCD, backs off as pixels return charge} 4460 90 0 0 0.2 0.2 {}
T {zero of the VC loop} 5080 195 0 0 0.2 0.2 {}
T {CVC1 to CVC7, about 7 pF from VC to VG, so VC moves with VG} 5690 860 0 0 0.2 0.2 {}
T {MIMs are split into 26 um x 27 um pieces so the replica fits the 32 um column pitch} 5690 -160 0 0 0.2 0.2 {}
T {VBN for the starved stages} 3090 600 0 0 0.3 0.3 {}
T {1.6 x MPB for 16 uA, 5 um long like MPB} 3260 690 0 0 0.2 0.2 {}
T {four 1u/2u fingers at 4 uA each, the pixel's starved device copies one} 3260 840 0 0 0.2 0.2 {}
T {about 10 pF of gate, holds VBN while 64 pixels kick it; 5 um fingers keep its channel fast} 4160 840 0 0 0.2 0.2 {}
N 120 400 130 400 {lab=VSS}
N 130 400 130 430 {lab=VSS}
N 130 430 120 430 {lab=VSS}
N 120 430 120 440 {lab=VSS}
N 80 400 80 470 {lab=IREP}
N -60 320 120 320 {lab=IREP}
N 120 320 120 370 {lab=IREP}
N 40 320 40 470 {lab=IREP}
N 40 470 3530 470 {lab=IREP}
N 620 70 620 50 {lab=VDD}
N 620 130 620 190 {lab=GT}
N 620 220 630 220 {lab=GT}
N 630 220 630 190 {lab=GT}
N 630 190 620 190 {lab=GT}
N 620 400 630 400 {lab=VSS}
N 630 400 630 430 {lab=VSS}
N 630 430 620 430 {lab=VSS}
N 620 430 620 440 {lab=VSS}
N 580 400 580 470 {lab=IREP}
N 620 250 620 370 {lab=GREF}
N 580 220 580 300 {lab=GREF}
N 580 300 620 300 {lab=GREF}
N 1370 220 1380 220 {lab=VG}
N 1380 220 1380 190 {lab=VG}
N 1380 190 1370 190 {lab=VG}
N 620 300 1290 300 {lab=GREF}
N 1290 300 1290 220 {lab=GREF}
N 1290 220 1330 220 {lab=GREF}
N 1370 400 1380 400 {lab=VSS}
N 1380 400 1380 430 {lab=VSS}
N 1380 430 1370 430 {lab=VSS}
N 1370 430 1370 440 {lab=VSS}
N 1330 400 1330 470 {lab=IREP}
N 1370 250 1370 370 {lab=XG}
N 1370 190 1370 -60 {lab=VG}
N 1370 -60 1550 -60 {lab=VG}
N 1870 100 1880 100 {lab=VDD}
N 1880 100 1880 70 {lab=VDD}
N 1880 70 1870 70 {lab=VDD}
N 1870 70 1870 50 {lab=VDD}
N 1870 130 1870 160 {lab=VGD}
N 1870 160 1970 160 {lab=VGD}
N 1370 320 1790 320 {lab=XG}
N 1790 320 1790 100 {lab=XG}
N 1790 100 1830 100 {lab=XG}
N 1790 320 2300 320 {lab=XG}
N 2300 320 2300 350 {lab=XG}
N 2300 410 2300 440 {lab=ZG}
N 2300 440 2360 440 {lab=ZG}
N 3170 100 3180 100 {lab=VDD}
N 3180 100 3180 70 {lab=VDD}
N 3180 70 3170 70 {lab=VDD}
N 3170 70 3170 50 {lab=VDD}
N 3170 400 3180 400 {lab=VSS}
N 3180 400 3180 430 {lab=VSS}
N 3180 430 3170 430 {lab=VSS}
N 3170 430 3170 440 {lab=VSS}
N 3130 400 3130 470 {lab=IREP}
N 3170 130 3170 370 {lab=PB}
N 3130 100 3130 160 {lab=PB}
N 3130 160 3170 160 {lab=PB}
N 3570 100 3580 100 {lab=VDD}
N 3580 100 3580 70 {lab=VDD}
N 3580 70 3570 70 {lab=VDD}
N 3570 70 3570 50 {lab=VDD}
N 3170 160 3510 160 {lab=PB}
N 3510 160 3510 100 {lab=PB}
N 3510 100 3530 100 {lab=PB}
N 3570 130 3570 220 {lab=XC}
N 3570 250 3580 250 {lab=VSS}
N 3580 250 3580 290 {lab=VSS}
N 3570 400 3580 400 {lab=VSS}
N 3580 400 3580 430 {lab=VSS}
N 3580 430 3570 430 {lab=VSS}
N 3570 430 3570 440 {lab=VSS}
N 3530 400 3530 470 {lab=IREP}
N 3570 280 3570 290 {lab=VS}
N 3570 350 3570 370 {lab=VC}
N 3530 250 3490 250 {lab=VG}
N 3570 360 4250 360 {lab=VC}
N 4370 100 4380 100 {lab=VDD}
N 4380 100 4380 70 {lab=VDD}
N 4380 70 4370 70 {lab=VDD}
N 4370 70 4370 50 {lab=VDD}
N 4370 130 4370 160 {lab=VCD}
N 4370 160 4470 160 {lab=VCD}
N 3570 175 4290 175 {lab=XC}
N 4290 175 4290 100 {lab=XC}
N 4290 100 4330 100 {lab=XC}
N 4290 175 4950 175 {lab=XC}
N 4950 235 4950 265 {lab=ZC}
N 4950 265 5010 265 {lab=ZC}
N 5750 -30 5750 -60 {lab=VDD}
N 5750 30 5750 60 {lab=ZG}
N 6230 -30 6230 -60 {lab=VDD}
N 6230 30 6230 60 {lab=ZG}
N 6710 -30 6710 -60 {lab=VDD}
N 6710 30 6710 60 {lab=ZG}
N 7190 -30 7190 -60 {lab=VDD}
N 7190 30 7190 60 {lab=ZG}
N 7670 -30 7670 -60 {lab=VDD}
N 7670 30 7670 60 {lab=ZG}
N 8150 -30 8150 -60 {lab=VDD}
N 8150 30 8150 60 {lab=ZG}
N 8630 -30 8630 -60 {lab=VDD}
N 8630 30 8630 60 {lab=ZG}
N 9110 -30 9110 -60 {lab=VDD}
N 9110 30 9110 60 {lab=ZG}
N 9590 -30 9590 -60 {lab=VDD}
N 9590 30 9590 60 {lab=ZG}
N 5690 -60 9590 -60 {lab=VDD}
N 5690 60 9590 60 {lab=ZG}
N 5750 230 5750 200 {lab=VDD}
N 5750 290 5750 320 {lab=VG}
N 6230 230 6230 200 {lab=VDD}
N 6230 290 6230 320 {lab=VG}
N 6710 230 6710 200 {lab=VDD}
N 6710 290 6710 320 {lab=VG}
N 7190 230 7190 200 {lab=VDD}
N 7190 290 7190 320 {lab=VG}
N 7670 230 7670 200 {lab=VDD}
N 7670 290 7670 320 {lab=VG}
N 8150 230 8150 200 {lab=VDD}
N 8150 290 8150 320 {lab=VG}
N 8630 230 8630 200 {lab=VDD}
N 8630 290 8630 320 {lab=VG}
N 5690 200 8630 200 {lab=VDD}
N 5690 320 8630 320 {lab=VG}
N 5750 490 5750 460 {lab=VDD}
N 5750 550 5750 580 {lab=ZC}
N 6230 490 6230 460 {lab=VDD}
N 6230 550 6230 580 {lab=ZC}
N 6710 490 6710 460 {lab=VDD}
N 6710 550 6710 580 {lab=ZC}
N 5690 460 6710 460 {lab=VDD}
N 5690 580 6710 580 {lab=ZC}
N 5750 750 5750 720 {lab=VG}
N 5750 810 5750 840 {lab=VC}
N 6230 750 6230 720 {lab=VG}
N 6230 810 6230 840 {lab=VC}
N 6710 750 6710 720 {lab=VG}
N 6710 810 6710 840 {lab=VC}
N 7190 750 7190 720 {lab=VG}
N 7190 810 7190 840 {lab=VC}
N 7670 750 7670 720 {lab=VG}
N 7670 810 7670 840 {lab=VC}
N 8150 750 8150 720 {lab=VG}
N 8150 810 8150 840 {lab=VC}
N 8630 750 8630 720 {lab=VG}
N 8630 810 8630 840 {lab=VC}
N 5690 720 8630 720 {lab=VG}
N 5690 840 8630 840 {lab=VC}
N -60 -60 0 -60 {lab=VDD}
N -60 560 0 560 {lab=VSS}
N 3170 700 3180 700 {lab=VDD}
N 3180 700 3180 670 {lab=VDD}
N 3180 670 3170 670 {lab=VDD}
N 3170 670 3170 650 {lab=VDD}
N 3090 700 3130 700 {lab=PB}
N 3170 730 3170 820 {lab=VBN}
N 3130 850 3130 780 {lab=VBN}
N 3130 780 3170 780 {lab=VBN}
N 3170 850 3180 850 {lab=VSS}
N 3180 850 3180 880 {lab=VSS}
N 3180 880 3170 880 {lab=VSS}
N 3170 880 3170 890 {lab=VSS}
N 3170 760 3980 760 {lab=VBN}
N 3980 760 3980 850 {lab=VBN}
N 3980 850 4030 850 {lab=VBN}
N 3980 760 4400 760 {lab=VBN}
N 4070 820 4100 820 {lab=VSS}
N 4100 820 4100 880 {lab=VSS}
N 4070 850 4100 850 {lab=VSS}
N 4070 880 4100 880 {lab=VSS}
N 4070 880 4070 890 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MNREF w=20u l=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNGT w=10u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 400 0 0 {name=MNXG w=40u l=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 400 0 0 {name=MNPB w=10u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 400 0 0 {name=MNVC w=60u l=8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 100 0 0 {name=MPB w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3550 100 0 0 {name=MPC w=80u l=5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 100 0 0 {name=R1 w=0.5u l=77u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 220 0 0 {name=MPD w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 220 0 0 {name=MPS w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 100 0 0 {name=MPP w=8u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2300 380 0 0 {name=RZG w=0.5u l=30u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 250 0 0 {name=MNC w=6u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4350 100 0 0 {name=MPF w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3570 320 0 0 {name=RS w=0.5u l=1.3u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4950 205 0 0 {name=RZC w=0.5u l=86u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5750 0 2 0 {name=CZG1 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6230 0 2 0 {name=CZG2 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6710 0 2 0 {name=CZG3 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7190 0 2 0 {name=CZG4 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7670 0 2 0 {name=CZG5 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8150 0 2 0 {name=CZG6 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8630 0 2 0 {name=CZG7 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 9110 0 2 0 {name=CZG8 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 9590 0 2 0 {name=CZG9 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5750 260 2 0 {name=CVG1 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6230 260 2 0 {name=CVG2 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6710 260 2 0 {name=CVG3 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7190 260 2 0 {name=CVG4 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7670 260 2 0 {name=CVG5 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8150 260 2 0 {name=CVG6 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8630 260 2 0 {name=CVG7 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5750 520 2 0 {name=CZC1 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6230 520 2 0 {name=CZC2 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6710 520 2 0 {name=CZC3 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5750 780 0 0 {name=CVC1 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6230 780 0 0 {name=CVC2 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6710 780 0 0 {name=CVC3 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7190 780 0 0 {name=CVC4 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7670 780 0 0 {name=CVC5 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8150 780 0 0 {name=CVC6 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8630 780 0 0 {name=CVC7 w=26u l=27u m=1 model=cap_cmim spiceprefix=X}
C {ipin.sym} -60 320 0 0 {name=p1 lab=IREP}
C {opin.sym} 1550 -60 0 0 {name=p2 lab=VG}
C {opin.sym} 4250 360 0 0 {name=p3 lab=VC}
C {iopin.sym} -60 -60 0 1 {name=p4 lab=VDD}
C {iopin.sym} -60 560 0 1 {name=p5 lab=VSS}
C {opin.sym} 1970 160 0 0 {name=p6 lab=VGD}
C {opin.sym} 4470 160 0 0 {name=p7 lab=VCD}
C {gnd.sym} 120 440 0 0 {name=l1 lab=VSS global=false}
C {vdd.sym} 620 50 0 0 {name=l2 lab=VDD global=false}
C {lab_wire.sym} 620 160 0 0 {name=l3 sig_type=std_logic lab=GT}
C {gnd.sym} 620 440 0 0 {name=l4 lab=VSS global=false}
C {lab_wire.sym} 620 340 0 0 {name=l5 sig_type=std_logic lab=GREF}
C {gnd.sym} 1370 440 0 0 {name=l6 lab=VSS global=false}
C {lab_wire.sym} 1550 320 0 0 {name=l7 sig_type=std_logic lab=XG}
C {vdd.sym} 1870 50 0 0 {name=l8 lab=VDD global=false}
C {lab_pin.sym} 2360 440 0 1 {name=l9 sig_type=std_logic lab=ZG}
C {vdd.sym} 3170 50 0 0 {name=l10 lab=VDD global=false}
C {gnd.sym} 3170 440 0 0 {name=l11 lab=VSS global=false}
C {lab_wire.sym} 3170 260 0 0 {name=l12 sig_type=std_logic lab=PB}
C {vdd.sym} 3570 50 0 0 {name=l13 lab=VDD global=false}
C {gnd.sym} 3580 290 0 0 {name=l14 lab=VSS global=false}
C {gnd.sym} 3570 440 0 0 {name=l15 lab=VSS global=false}
C {lab_pin.sym} 3490 250 0 0 {name=l16 sig_type=std_logic lab=VG}
C {lab_wire.sym} 3650 175 0 0 {name=l17 sig_type=std_logic lab=XC}
C {vdd.sym} 4370 50 0 0 {name=l18 lab=VDD global=false}
C {lab_pin.sym} 5010 265 0 1 {name=l19 sig_type=std_logic lab=ZC}
C {vdd.sym} 5690 -60 0 0 {name=l20 lab=VDD global=false}
C {lab_pin.sym} 5690 60 0 0 {name=l21 sig_type=std_logic lab=ZG}
C {vdd.sym} 5690 200 0 0 {name=l22 lab=VDD global=false}
C {lab_pin.sym} 5690 320 0 0 {name=l23 sig_type=std_logic lab=VG}
C {vdd.sym} 5690 460 0 0 {name=l24 lab=VDD global=false}
C {lab_pin.sym} 5690 580 0 0 {name=l25 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 5690 720 0 0 {name=l26 sig_type=std_logic lab=VG}
C {lab_pin.sym} 5690 840 0 0 {name=l27 sig_type=std_logic lab=VC}
C {vdd.sym} 0 -60 0 0 {name=l28 lab=VDD global=false}
C {gnd.sym} 0 560 0 0 {name=l29 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 700 0 0 {name=MPVB w=32u l=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 850 0 0 {name=MNVB w=4u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4050 850 0 0 {name=MCVB w=480u l=5u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {opin.sym} 4400 760 0 0 {name=p8 lab=VBN}
C {vdd.sym} 3170 650 0 0 {name=l30 lab=VDD global=false}
C {lab_pin.sym} 3090 700 0 0 {name=l31 sig_type=std_logic lab=PB}
C {gnd.sym} 3170 890 0 0 {name=l32 lab=VSS global=false}
C {gnd.sym} 4070 890 0 0 {name=l33 lab=VSS global=false}
C {lab_wire.sym} 3300 760 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 3570 285 0 0 {name=l35 sig_type=std_logic lab=VS}
