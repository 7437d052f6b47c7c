v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quench.sch  Feedback quench with retriggered recharge} -40 -540 0 0 0.5 0.5 {}
T {feedback quench and recharge} 0 -420 0 0 0.3 0.3 {}
T {small diode, sense rises fast with the avalanche current} 810 240 0 0 0.2 0.2 {}
T {minimum W limits the bootstrap of arm, L 0.6 for full swing} 810 -10 0 0 0.2 0.2 {}
T {long, limits the INV1 current to a few uA while the anode is high} 230 -190 0 0 0.2 0.2 {}
T {minimum gate, so the supply ramp couples little onto sense} 230 -70 0 0 0.2 0.2 {}
T {twice MN1, pulls arm low before MN1 saturates} 230 50 0 0 0.2 0.2 {}
T {about 1.3 kohm on, anode below 10% of Vex in 0.5 ns} 1410 -10 0 0 0.2 0.2 {}
T {INV2, anode to PULSE} 1740 -420 0 0 0.3 0.3 {}
T {minimum, holds anode_n against the anode edge} 1970 -70 0 0 0.2 0.2 {}
T {minimum, small load on the anode} 1970 50 0 0 0.2 0.2 {}
T {drives the shaper input and 3 fF wire} 2410 -70 0 0 0.2 0.2 {}
T {drives the shaper input and 3 fF wire} 2410 50 0 0 0.2 0.2 {}
T {recharge request, start_n = not((PULSE or recharge) and done_n)} 2640 -420 0 0 0.3 0.3 {}
T {minimum} 3210 50 0 0 0.2 0.2 {}
T {minimum} 2910 50 0 0 0.2 0.2 {}
T {minimum} 2910 170 0 0 0.2 0.2 {}
T {minimum} 2910 -190 0 0 0.2 0.2 {}
T {minimum} 2910 -70 0 0 0.2 0.2 {}
T {minimum} 3210 -70 0 0 0.2 0.2 {}
T {delay line, slow on the way in and fast on reset} 3340 -420 0 0 0.3 0.3 {}
T {long, slow rise sets most of the hold-off} 3610 -70 0 0 0.2 0.2 {}
T {fast reset of the line} 3610 50 0 0 0.2 0.2 {}
T {fast reset of the line} 4070 -70 0 0 0.2 0.2 {}
T {long, slow fall sets the rest of the hold-off} 4070 50 0 0 0.2 0.2 {}
T {long, slow rise sets the recharge width} 4450 -70 0 0 0.2 0.2 {}
T {fast reset of the line} 4450 50 0 0 0.2 0.2 {}
T {minimum} 4870 -70 0 0 0.2 0.2 {}
T {minimum} 4870 50 0 0 0.2 0.2 {}
T {recharge = hold_n low and done low} 5040 -420 0 0 0.3 0.3 {}
T {series pair drives the MN3 gate in 0.2 ns} 5310 -190 0 0 0.2 0.2 {}
T {series pair drives the MN3 gate in 0.2 ns} 5310 -70 0 0 0.2 0.2 {}
T {minimum} 5310 50 0 0 0.2 0.2 {}
T {minimum} 5670 50 0 0 0.2 0.2 {}
T {The recharge request stays asserted while the anode is high after each pulse, so the line fires another fixed-width pulse every hold-off until the anode is down. A photon during the recharge pulse can only delay the re-arm.} -40 520 0 0 0.25 0.25 {}
T {The request also holds itself while recharge is high, so a PULSE that falls early never cuts the pulse short.} -40 560 0 0 0.25 0.25 {}
N 150 -60 150 -210 {lab=VDD}
N 150 -210 140 -210 {lab=VDD}
N 140 -60 150 -60 {lab=VDD}
N 140 -180 150 -180 {lab=VDD}
N 140 -210 140 -230 {lab=VDD}
N 100 -180 80 -180 {lab=VSS}
N 80 -180 80 -160 {lab=VSS}
N 140 -150 140 -90 {lab=weak}
N 140 -30 140 30 {lab=arm}
N 140 60 150 60 {lab=VSS}
N 150 60 150 90 {lab=VSS}
N 150 90 140 90 {lab=VSS}
N 140 90 140 110 {lab=VSS}
N 100 -60 80 -60 {lab=sense}
N 80 -60 80 170 {lab=sense}
N 80 60 100 60 {lab=sense}
N 140 0 680 0 {lab=arm}
N 720 30 720 220 {lab=sense}
N 720 170 80 170 {lab=sense}
N 680 250 660 250 {lab=sense}
N 660 250 660 170 {lab=sense}
N 730 0 730 280 {lab=VSS}
N 730 280 720 280 {lab=VSS}
N 720 0 730 0 {lab=VSS}
N 720 250 730 250 {lab=VSS}
N 720 280 720 300 {lab=VSS}
N -40 -340 720 -340 {lab=ANODE}
N 720 -340 720 -30 {lab=ANODE}
N 720 -340 1320 -340 {lab=ANODE}
N 1320 -340 1320 -30 {lab=ANODE}
N 1320 0 1330 0 {lab=VSS}
N 1330 0 1330 30 {lab=VSS}
N 1330 30 1320 30 {lab=VSS}
N 1320 30 1320 50 {lab=VSS}
N 1280 0 1240 0 {lab=recharge}
N -40 -420 20 -420 {lab=VDD}
N -40 420 20 420 {lab=VSS}
N 1880 -60 1890 -60 {lab=VDD}
N 1890 -60 1890 -90 {lab=VDD}
N 1890 -90 1880 -90 {lab=VDD}
N 1880 -90 1880 -110 {lab=VDD}
N 1880 60 1890 60 {lab=VSS}
N 1890 60 1890 90 {lab=VSS}
N 1890 90 1880 90 {lab=VSS}
N 1880 90 1880 110 {lab=VSS}
N 1880 -30 1880 30 {lab=anode_n}
N 1840 -60 1820 -60 {lab=ANODE}
N 1820 -60 1820 60 {lab=ANODE}
N 1820 60 1840 60 {lab=ANODE}
N 1320 -340 1780 -340 {lab=ANODE}
N 1780 -340 1780 0 {lab=ANODE}
N 1780 0 1820 0 {lab=ANODE}
N 2320 -60 2330 -60 {lab=VDD}
N 2330 -60 2330 -90 {lab=VDD}
N 2330 -90 2320 -90 {lab=VDD}
N 2320 -90 2320 -110 {lab=VDD}
N 2320 60 2330 60 {lab=VSS}
N 2330 60 2330 90 {lab=VSS}
N 2330 90 2320 90 {lab=VSS}
N 2320 90 2320 110 {lab=VSS}
N 2320 -30 2320 30 {lab=PULSE}
N 2280 -60 2260 -60 {lab=anode_n}
N 2260 -60 2260 60 {lab=anode_n}
N 2260 60 2280 60 {lab=anode_n}
N 1880 0 2260 0 {lab=anode_n}
N 2320 0 2500 0 {lab=PULSE}
N 2830 -60 2830 -210 {lab=VDD}
N 2830 -210 2820 -210 {lab=VDD}
N 2820 -60 2830 -60 {lab=VDD}
N 2820 -180 2830 -180 {lab=VDD}
N 2820 -210 2820 -230 {lab=VDD}
N 2820 -150 2820 -90 {lab=mid_p}
N 2830 60 2830 210 {lab=VSS}
N 2830 210 2820 210 {lab=VSS}
N 2820 60 2830 60 {lab=VSS}
N 2820 180 2830 180 {lab=VSS}
N 2820 210 2820 230 {lab=VSS}
N 2820 90 2820 150 {lab=mid_n}
N 3120 90 3120 120 {lab=mid_n}
N 3120 120 2820 120 {lab=mid_n}
N 3120 -60 3130 -60 {lab=VDD}
N 3130 -60 3130 -90 {lab=VDD}
N 3130 -90 3120 -90 {lab=VDD}
N 3120 -90 3120 -110 {lab=VDD}
N 3120 60 3130 60 {lab=VSS}
N 3130 60 3130 140 {lab=VSS}
N 2820 -30 2820 30 {lab=start_n}
N 3120 -30 3120 30 {lab=start_n}
N 2820 0 3120 0 {lab=start_n}
N 2780 -60 2760 -60 {lab=recharge}
N 2760 -60 2760 60 {lab=recharge}
N 2760 60 2780 60 {lab=recharge}
N 2760 20 2740 20 {lab=recharge}
N 2780 -180 2740 -180 {lab=PULSE}
N 2780 180 2740 180 {lab=done_n}
N 3080 -60 3040 -60 {lab=done_n}
N 3080 60 3040 60 {lab=PULSE}
N 3520 -60 3530 -60 {lab=VDD}
N 3530 -60 3530 -90 {lab=VDD}
N 3530 -90 3520 -90 {lab=VDD}
N 3520 -90 3520 -110 {lab=VDD}
N 3520 60 3530 60 {lab=VSS}
N 3530 60 3530 90 {lab=VSS}
N 3530 90 3520 90 {lab=VSS}
N 3520 90 3520 110 {lab=VSS}
N 3520 -30 3520 30 {lab=delay1}
N 3480 -60 3460 -60 {lab=start_n}
N 3460 -60 3460 60 {lab=start_n}
N 3460 60 3480 60 {lab=start_n}
N 3120 0 3460 0 {lab=start_n}
N 3980 -60 3990 -60 {lab=VDD}
N 3990 -60 3990 -90 {lab=VDD}
N 3990 -90 3980 -90 {lab=VDD}
N 3980 -90 3980 -110 {lab=VDD}
N 3980 60 3990 60 {lab=VSS}
N 3990 60 3990 90 {lab=VSS}
N 3990 90 3980 90 {lab=VSS}
N 3980 90 3980 110 {lab=VSS}
N 3980 -30 3980 30 {lab=hold_n}
N 3940 -60 3920 -60 {lab=delay1}
N 3920 -60 3920 60 {lab=delay1}
N 3920 60 3940 60 {lab=delay1}
N 3520 0 3920 0 {lab=delay1}
N 4360 -60 4370 -60 {lab=VDD}
N 4370 -60 4370 -90 {lab=VDD}
N 4370 -90 4360 -90 {lab=VDD}
N 4360 -90 4360 -110 {lab=VDD}
N 4360 60 4370 60 {lab=VSS}
N 4370 60 4370 90 {lab=VSS}
N 4370 90 4360 90 {lab=VSS}
N 4360 90 4360 110 {lab=VSS}
N 4360 -30 4360 30 {lab=done}
N 4320 -60 4300 -60 {lab=hold_n}
N 4300 -60 4300 60 {lab=hold_n}
N 4300 60 4320 60 {lab=hold_n}
N 3980 0 4300 0 {lab=hold_n}
N 4780 -60 4790 -60 {lab=VDD}
N 4790 -60 4790 -90 {lab=VDD}
N 4790 -90 4780 -90 {lab=VDD}
N 4780 -90 4780 -110 {lab=VDD}
N 4780 60 4790 60 {lab=VSS}
N 4790 60 4790 90 {lab=VSS}
N 4790 90 4780 90 {lab=VSS}
N 4780 90 4780 110 {lab=VSS}
N 4780 -30 4780 30 {lab=done_n}
N 4740 -60 4720 -60 {lab=done}
N 4720 -60 4720 60 {lab=done}
N 4720 60 4740 60 {lab=done}
N 4360 0 4720 0 {lab=done}
N 4780 0 4980 0 {lab=done_n}
N 5230 -60 5230 -210 {lab=VDD}
N 5230 -210 5220 -210 {lab=VDD}
N 5220 -60 5230 -60 {lab=VDD}
N 5220 -180 5230 -180 {lab=VDD}
N 5220 -210 5220 -230 {lab=VDD}
N 5220 -150 5220 -90 {lab=mid_r}
N 5220 -30 5220 30 {lab=recharge}
N 5220 60 5230 60 {lab=VSS}
N 5230 60 5230 90 {lab=VSS}
N 5230 90 5220 90 {lab=VSS}
N 5220 90 5220 110 {lab=VSS}
N 5580 60 5590 60 {lab=VSS}
N 5590 60 5590 90 {lab=VSS}
N 5590 90 5580 90 {lab=VSS}
N 5580 90 5580 110 {lab=VSS}
N 5220 0 5580 0 {lab=recharge}
N 5580 0 5580 30 {lab=recharge}
N 5580 0 5800 0 {lab=recharge}
N 5180 -180 5140 -180 {lab=hold_n}
N 5180 60 5140 60 {lab=hold_n}
N 5180 -60 5140 -60 {lab=done}
N 5540 60 5500 60 {lab=done}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=MN1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MN2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -180 2 1 {name=MPW1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -60 2 1 {name=MPI1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 60 0 0 {name=MNI1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MN3 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -60 2 1 {name=MPA l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 60 0 0 {name=MNA l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -60 2 1 {name=MPB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 60 0 0 {name=MNB l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 60 0 0 {name=MNQA l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 60 0 0 {name=MNQB l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 180 0 0 {name=MNQC l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -180 2 1 {name=MPQA l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -60 2 1 {name=MPQB l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -60 2 1 {name=MPQC l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -60 2 1 {name=MPD1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 60 0 0 {name=MND1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 -60 2 1 {name=MPD2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 60 0 0 {name=MND2 l=7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 -60 2 1 {name=MPD3 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 60 0 0 {name=MND3 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 -60 2 1 {name=MPD4 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 60 0 0 {name=MND4 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -180 2 1 {name=MPR1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -60 2 1 {name=MPR2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 60 0 0 {name=MNR1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5560 60 0 0 {name=MNR2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {iopin.sym} -40 -340 0 1 {name=p1 lab=ANODE}
C {opin.sym} 2500 0 0 0 {name=p2 lab=PULSE}
C {iopin.sym} -40 -420 0 1 {name=p3 lab=VDD}
C {iopin.sym} -40 420 0 1 {name=p4 lab=VSS}
C {vdd.sym} 140 -230 0 0 {name=l1 lab=VDD global=false}
C {gnd.sym} 80 -160 0 0 {name=l2 lab=VSS global=false}
C {lab_wire.sym} 140 -120 0 0 {name=l3 sig_type=std_logic lab=weak}
C {gnd.sym} 140 110 0 0 {name=l4 lab=VSS global=false}
C {lab_wire.sym} 620 0 0 0 {name=l5 sig_type=std_logic lab=arm}
C {lab_wire.sym} 720 100 0 0 {name=l6 sig_type=std_logic lab=sense}
C {gnd.sym} 720 300 0 0 {name=l7 lab=VSS global=false}
C {gnd.sym} 1320 50 0 0 {name=l8 lab=VSS global=false}
C {lab_pin.sym} 1240 0 0 0 {name=l9 sig_type=std_logic lab=recharge}
C {vdd.sym} 20 -420 0 0 {name=l10 lab=VDD global=false}
C {gnd.sym} 20 420 0 0 {name=l11 lab=VSS global=false}
C {vdd.sym} 1880 -110 0 0 {name=l12 lab=VDD global=false}
C {gnd.sym} 1880 110 0 0 {name=l13 lab=VSS global=false}
C {vdd.sym} 2320 -110 0 0 {name=l14 lab=VDD global=false}
C {gnd.sym} 2320 110 0 0 {name=l15 lab=VSS global=false}
C {lab_wire.sym} 2220 0 0 0 {name=l16 sig_type=std_logic lab=anode_n}
C {vdd.sym} 2820 -230 0 0 {name=l17 lab=VDD global=false}
C {lab_wire.sym} 2820 -120 0 0 {name=l18 sig_type=std_logic lab=mid_p}
C {gnd.sym} 2820 230 0 0 {name=l19 lab=VSS global=false}
C {lab_wire.sym} 3040 120 0 0 {name=l20 sig_type=std_logic lab=mid_n}
C {vdd.sym} 3120 -110 0 0 {name=l21 lab=VDD global=false}
C {gnd.sym} 3130 140 0 0 {name=l22 lab=VSS global=false}
C {lab_pin.sym} 2740 20 0 0 {name=l23 sig_type=std_logic lab=recharge}
C {lab_pin.sym} 2740 -180 0 0 {name=l24 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 2740 180 0 0 {name=l25 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 3040 -60 0 0 {name=l26 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 3040 60 0 0 {name=l27 sig_type=std_logic lab=PULSE}
C {lab_wire.sym} 3200 0 0 0 {name=l28 sig_type=std_logic lab=start_n}
C {vdd.sym} 3520 -110 0 0 {name=l29 lab=VDD global=false}
C {gnd.sym} 3520 110 0 0 {name=l30 lab=VSS global=false}
C {lab_wire.sym} 3620 0 0 0 {name=l31 sig_type=std_logic lab=delay1}
C {vdd.sym} 3980 -110 0 0 {name=l32 lab=VDD global=false}
C {gnd.sym} 3980 110 0 0 {name=l33 lab=VSS global=false}
C {lab_wire.sym} 4080 0 0 0 {name=l34 sig_type=std_logic lab=hold_n}
C {vdd.sym} 4360 -110 0 0 {name=l35 lab=VDD global=false}
C {gnd.sym} 4360 110 0 0 {name=l36 lab=VSS global=false}
C {lab_wire.sym} 4460 0 0 0 {name=l37 sig_type=std_logic lab=done}
C {vdd.sym} 4780 -110 0 0 {name=l38 lab=VDD global=false}
C {gnd.sym} 4780 110 0 0 {name=l39 lab=VSS global=false}
C {lab_pin.sym} 4980 0 0 1 {name=l40 sig_type=std_logic lab=done_n}
C {vdd.sym} 5220 -230 0 0 {name=l41 lab=VDD global=false}
C {lab_wire.sym} 5220 -120 0 0 {name=l42 sig_type=std_logic lab=mid_r}
C {gnd.sym} 5220 110 0 0 {name=l43 lab=VSS global=false}
C {gnd.sym} 5580 110 0 0 {name=l44 lab=VSS global=false}
C {lab_pin.sym} 5800 0 0 1 {name=l45 sig_type=std_logic lab=recharge}
C {lab_pin.sym} 5140 -180 0 0 {name=l46 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 5140 60 0 0 {name=l47 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 5140 -60 0 0 {name=l48 sig_type=std_logic lab=done}
C {lab_pin.sym} 5500 60 0 0 {name=l49 sig_type=std_logic lab=done}
