v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper.sch  One-shot transfer window with break-before-make} -40 -580 0 0 0.4 0.4 {}
T {edge detector} -40 -420 0 0 0.3 0.3 {}
T {long L gives the slow falling edge that sets the set pulse width} 210 50 0 0 0.2 0.2 {}
T {slow rise} 810 -70 0 0 0.2 0.2 {}
T {slow fall, while the rising paths are fast so it rearms within 1.5 ns} 1410 50 0 0 0.2 0.2 {}
T {set gate} 1940 -420 0 0 0.3 0.3 {}
T {EXP low blocks a new window only} 2210 290 0 0 0.2 0.2 {}
T {window latch} 2740 -420 0 0 0.3 0.3 {}
T {wide, so a 0.6 ns set pulse flips the latch against the wiring on q} 3010 -70 0 0 0.2 0.2 {}
T {break-before-make outputs} 440 680 0 0 0.3 0.3 {}
T {CRST rises only after WIN_N is high} 710 1030 0 0 0.2 0.2 {}
T {weak pull-up: slow WIN_N rise keeps b low} 1910 1030 0 0 0.2 0.2 {}
T {WIN driver from VG} 3140 680 0 0 0.3 0.3 {}
T {tops WIN up to VG after the precharge; source at VG and well at VDD, so it is off with its gate at VDD} 5410 1030 0 0 0.2 0.2 {}
T {window timer} 4300 -420 0 0 0.3 0.3 {}
T {with the wiring on timer and timer_top it sets tw near 3.7 ns after extraction; rppd spreads 10 percent with a small temperature coefficient} 5000 -10 0 0 0.2 0.2 {}
T {q_n discharges the timer as soon as the latch resets} 4960 190 0 0 0.2 0.2 {}
T {drains RT from both ends so a window 7 ns later starts from zero} 4450 20 0 0 0.2 0.2 {}
T {long L limits crowbar on the slow ramp} 6070 50 0 0 0.2 0.2 {}
T {reset holds b at OUT} -40 680 0 0 0.3 0.3 {}
T {third device of the weak WIN_N pull-up} 1910 790 0 0 0.2 0.2 {}
T {WIN_N low in reset keeps MPT on, so b follows OUT to VDD} 2230 1150 0 0 0.2 0.2 {}
T {cuts the timer crowbar while WIN_N is held low} 4960 -250 0 0 0.2 0.2 {}
T {WIN precharge from VDD} 3740 680 0 0 0.3 0.3 {}
T {source follower lifts WIN to about VDD - Vth from VDD, so the column draws only the rest from VG} 6210 1060 0 0 0.2 0.2 {}
T {NAND of win_req and q: MP20 turns on after the precharge and off as soon as q falls} 4510 1150 0 0 0.2 0.2 {}
N -100 -300 -40 -300 {lab=VDD}
N -100 1660 -40 1660 {lab=VSS}
N 120 -60 130 -60 {lab=VDD}
N 130 -60 130 -90 {lab=VDD}
N 130 -90 120 -90 {lab=VDD}
N 120 -90 120 -110 {lab=VDD}
N 120 60 130 60 {lab=VSS}
N 130 60 130 90 {lab=VSS}
N 130 90 120 90 {lab=VSS}
N 120 90 120 110 {lab=VSS}
N 120 -30 120 30 {lab=pulse_inv}
N 80 -60 60 -60 {lab=PULSE}
N 60 -60 60 60 {lab=PULSE}
N 60 60 80 60 {lab=PULSE}
N 720 -60 730 -60 {lab=VDD}
N 730 -60 730 -90 {lab=VDD}
N 730 -90 720 -90 {lab=VDD}
N 720 -90 720 -110 {lab=VDD}
N 720 60 730 60 {lab=VSS}
N 730 60 730 90 {lab=VSS}
N 730 90 720 90 {lab=VSS}
N 720 90 720 110 {lab=VSS}
N 720 -30 720 30 {lab=pulse_late}
N 680 -60 660 -60 {lab=pulse_inv}
N 660 -60 660 60 {lab=pulse_inv}
N 660 60 680 60 {lab=pulse_inv}
N 1320 -60 1330 -60 {lab=VDD}
N 1330 -60 1330 -90 {lab=VDD}
N 1330 -90 1320 -90 {lab=VDD}
N 1320 -90 1320 -110 {lab=VDD}
N 1320 60 1330 60 {lab=VSS}
N 1330 60 1330 90 {lab=VSS}
N 1330 90 1320 90 {lab=VSS}
N 1320 90 1320 110 {lab=VSS}
N 1320 -30 1320 30 {lab=pulse_late_n}
N 1280 -60 1260 -60 {lab=pulse_late}
N 1260 -60 1260 60 {lab=pulse_late}
N 1260 60 1280 60 {lab=pulse_late}
N -100 0 60 0 {lab=PULSE}
N 120 0 660 0 {lab=pulse_inv}
N 720 0 1260 0 {lab=pulse_late}
N 2120 -60 2130 -60 {lab=VDD}
N 2130 -60 2130 -90 {lab=VDD}
N 2130 -90 2120 -90 {lab=VDD}
N 2120 -90 2120 -110 {lab=VDD}
N 2320 -60 2330 -60 {lab=VDD}
N 2330 -60 2330 -90 {lab=VDD}
N 2330 -90 2320 -90 {lab=VDD}
N 2320 -90 2320 -110 {lab=VDD}
N 2520 -60 2530 -60 {lab=VDD}
N 2530 -60 2530 -90 {lab=VDD}
N 2530 -90 2520 -90 {lab=VDD}
N 2520 -90 2520 -110 {lab=VDD}
N 2120 -30 2120 30 {lab=set_n}
N 2320 -30 2320 0 {lab=set_n}
N 2320 0 2120 0 {lab=set_n}
N 2520 -30 2520 0 {lab=set_n}
N 2520 0 2120 0 {lab=set_n}
N 2120 90 2120 150 {lab=set_mid1}
N 2120 210 2120 270 {lab=set_mid2}
N 2130 60 2130 330 {lab=VSS}
N 2130 330 2120 330 {lab=VSS}
N 2120 60 2130 60 {lab=VSS}
N 2120 180 2130 180 {lab=VSS}
N 2120 300 2130 300 {lab=VSS}
N 2120 330 2120 350 {lab=VSS}
N 2080 -60 2060 -60 {lab=PULSE}
N 2060 -60 2060 60 {lab=PULSE}
N 2060 60 2080 60 {lab=PULSE}
N 0 0 0 -220 {lab=PULSE}
N 0 -220 2060 -220 {lab=PULSE}
N 2060 -220 2060 -60 {lab=PULSE}
N 1320 0 2000 0 {lab=pulse_late_n}
N 2000 0 2000 180 {lab=pulse_late_n}
N 2000 180 2080 180 {lab=pulse_late_n}
N 2000 0 2000 -180 {lab=pulse_late_n}
N 2000 -180 2260 -180 {lab=pulse_late_n}
N 2260 -180 2260 -60 {lab=pulse_late_n}
N 2260 -60 2280 -60 {lab=pulse_late_n}
N 2480 -60 2460 -60 {lab=EXP}
N -100 400 2040 400 {lab=EXP}
N 2040 400 2040 300 {lab=EXP}
N 2040 300 2080 300 {lab=EXP}
N 2920 -60 2930 -60 {lab=VDD}
N 2930 -60 2930 -90 {lab=VDD}
N 2930 -90 2920 -90 {lab=VDD}
N 2920 -90 2920 -110 {lab=VDD}
N 3520 -60 3530 -60 {lab=VDD}
N 3530 -60 3530 -90 {lab=VDD}
N 3530 -90 3520 -90 {lab=VDD}
N 3520 -90 3520 -110 {lab=VDD}
N 2920 -30 2920 30 {lab=q}
N 3520 -30 3520 0 {lab=q}
N 3520 0 2920 0 {lab=q}
N 2920 90 2920 150 {lab=q_stack}
N 2930 60 2930 210 {lab=VSS}
N 2930 210 2920 210 {lab=VSS}
N 2920 60 2930 60 {lab=VSS}
N 2920 180 2930 180 {lab=VSS}
N 2920 210 2920 230 {lab=VSS}
N 2880 -60 2860 -60 {lab=set_n}
N 2860 -60 2860 60 {lab=set_n}
N 2860 60 2880 60 {lab=set_n}
N 2120 0 2860 0 {lab=set_n}
N 3920 -60 3930 -60 {lab=VDD}
N 3930 -60 3930 -90 {lab=VDD}
N 3930 -90 3920 -90 {lab=VDD}
N 3920 -90 3920 -110 {lab=VDD}
N 4120 -60 4130 -60 {lab=VDD}
N 4130 -60 4130 -90 {lab=VDD}
N 4130 -90 4120 -90 {lab=VDD}
N 4120 -90 4120 -110 {lab=VDD}
N 3920 -30 3920 30 {lab=q_n}
N 4120 -30 4120 0 {lab=q_n}
N 4120 0 3920 0 {lab=q_n}
N 3920 90 3920 150 {lab=qn_stack}
N 3930 60 3930 210 {lab=VSS}
N 3930 210 3920 210 {lab=VSS}
N 3920 60 3930 60 {lab=VSS}
N 3920 180 3930 180 {lab=VSS}
N 3920 210 3920 230 {lab=VSS}
N 3880 -60 3860 -60 {lab=q}
N 3860 -60 3860 60 {lab=q}
N 3860 60 3880 60 {lab=q}
N 2920 0 3860 0 {lab=q}
N 3920 0 4240 0 {lab=q_n}
N 4240 -180 4240 380 {lab=q_n}
N 4240 380 2840 380 {lab=q_n}
N 2840 380 2840 180 {lab=q_n}
N 2840 180 2880 180 {lab=q_n}
N 4240 -180 3460 -180 {lab=q_n}
N 3460 -180 3460 -60 {lab=q_n}
N 3460 -60 3480 -60 {lab=q_n}
N 4080 -60 4060 -60 {lab=reset_n}
N 3880 180 3840 180 {lab=reset_n}
N 4880 -120 4880 -270 {lab=VDD}
N 4880 -270 4870 -270 {lab=VDD}
N 4870 -120 4880 -120 {lab=VDD}
N 4870 -240 4880 -240 {lab=VDD}
N 4870 -270 4870 -290 {lab=VDD}
N 4870 -210 4870 -150 {lab=timer_src}
N 4870 -90 4870 -30 {lab=timer_top}
N 4870 -60 4360 -60 {lab=timer_top}
N 4360 -60 4360 0 {lab=timer_top}
N 4360 30 4370 30 {lab=VSS}
N 4370 30 4370 60 {lab=VSS}
N 4370 60 4360 60 {lab=VSS}
N 4360 60 4360 80 {lab=VSS}
N 4240 30 4320 30 {lab=q_n}
N 4870 30 4870 170 {lab=timer}
N 4870 200 4880 200 {lab=VSS}
N 4880 200 4880 230 {lab=VSS}
N 4880 230 4870 230 {lab=VSS}
N 4870 230 4870 250 {lab=VSS}
N 4240 200 4830 200 {lab=q_n}
N 4830 -240 4810 -240 {lab=rst}
N 4830 -120 4810 -120 {lab=WIN_N}
N 5980 60 5990 60 {lab=VDD}
N 5990 60 5990 30 {lab=VDD}
N 5990 30 5980 30 {lab=VDD}
N 5980 30 5980 10 {lab=VDD}
N 5980 180 5990 180 {lab=VSS}
N 5990 180 5990 210 {lab=VSS}
N 5990 210 5980 210 {lab=VSS}
N 5980 210 5980 230 {lab=VSS}
N 5980 90 5980 150 {lab=reset_n}
N 5940 60 5920 60 {lab=timer}
N 5920 60 5920 180 {lab=timer}
N 5920 180 5940 180 {lab=timer}
N 4870 120 5920 120 {lab=timer}
N 5980 120 6160 120 {lab=reset_n}
N 120 1040 130 1040 {lab=VDD}
N 130 1040 130 1010 {lab=VDD}
N 130 1010 120 1010 {lab=VDD}
N 120 1010 120 990 {lab=VDD}
N 120 1160 130 1160 {lab=VSS}
N 130 1160 130 1190 {lab=VSS}
N 130 1190 120 1190 {lab=VSS}
N 120 1190 120 1210 {lab=VSS}
N 120 1070 120 1130 {lab=rst}
N 80 1040 60 1040 {lab=RST_N}
N 60 1040 60 1160 {lab=RST_N}
N 60 1160 80 1160 {lab=RST_N}
N -100 1100 60 1100 {lab=RST_N}
N 120 1100 240 1100 {lab=rst}
N 620 1160 630 1160 {lab=VSS}
N 630 1160 630 1190 {lab=VSS}
N 630 1190 620 1190 {lab=VSS}
N 620 1190 620 1210 {lab=VSS}
N 780 1160 790 1160 {lab=VSS}
N 790 1160 790 1190 {lab=VSS}
N 790 1190 780 1190 {lab=VSS}
N 780 1190 780 1210 {lab=VSS}
N 620 950 620 1010 {lab=crst_stack}
N 630 1040 630 890 {lab=VDD}
N 630 890 620 890 {lab=VDD}
N 620 1040 630 1040 {lab=VDD}
N 620 920 630 920 {lab=VDD}
N 620 890 620 870 {lab=VDD}
N 620 1070 620 1130 {lab=CRST}
N 780 1130 780 1100 {lab=CRST}
N 780 1100 620 1100 {lab=CRST}
N 580 1040 560 1040 {lab=win_n_inv}
N 560 1040 560 1160 {lab=win_n_inv}
N 560 1160 580 1160 {lab=win_n_inv}
N 560 1100 540 1100 {lab=win_n_inv}
N 580 920 560 920 {lab=q}
N 740 1160 720 1160 {lab=q}
N 1220 1160 1230 1160 {lab=VSS}
N 1230 1160 1230 1190 {lab=VSS}
N 1230 1190 1220 1190 {lab=VSS}
N 1220 1190 1220 1210 {lab=VSS}
N 1380 1160 1390 1160 {lab=VSS}
N 1390 1160 1390 1190 {lab=VSS}
N 1390 1190 1380 1190 {lab=VSS}
N 1380 1190 1380 1210 {lab=VSS}
N 1220 950 1220 1010 {lab=armed_stack}
N 1230 1040 1230 890 {lab=VDD}
N 1230 890 1220 890 {lab=VDD}
N 1220 1040 1230 1040 {lab=VDD}
N 1220 920 1230 920 {lab=VDD}
N 1220 890 1220 870 {lab=VDD}
N 1220 1070 1220 1130 {lab=armed}
N 1380 1130 1380 1100 {lab=armed}
N 1380 1100 1220 1100 {lab=armed}
N 1180 1040 1160 1040 {lab=CRST}
N 1160 1040 1160 1160 {lab=CRST}
N 1160 1160 1180 1160 {lab=CRST}
N 780 1100 1160 1100 {lab=CRST}
N 1180 920 1160 920 {lab=q_n}
N 1340 1160 1320 1160 {lab=q_n}
N 1820 1160 1830 1160 {lab=VSS}
N 1830 1160 1830 1190 {lab=VSS}
N 1830 1190 1820 1190 {lab=VSS}
N 1820 1190 1820 1210 {lab=VSS}
N 1980 1160 1990 1160 {lab=VSS}
N 1990 1160 1990 1190 {lab=VSS}
N 1990 1190 1980 1190 {lab=VSS}
N 1980 1190 1980 1210 {lab=VSS}
N 2140 1160 2150 1160 {lab=VSS}
N 2150 1160 2150 1190 {lab=VSS}
N 2150 1190 2140 1190 {lab=VSS}
N 2140 1190 2140 1210 {lab=VSS}
N 1820 830 1820 890 {lab=winn_top}
N 1820 950 1820 1010 {lab=winn_stack}
N 1830 1040 1830 770 {lab=VDD}
N 1830 770 1820 770 {lab=VDD}
N 1820 920 1830 920 {lab=VDD}
N 1820 1040 1830 1040 {lab=VDD}
N 1820 800 1830 800 {lab=VDD}
N 1820 770 1820 750 {lab=VDD}
N 1820 1070 1820 1130 {lab=WIN_N}
N 1980 1130 1980 1100 {lab=WIN_N}
N 1980 1100 1820 1100 {lab=WIN_N}
N 2140 1130 2140 1100 {lab=WIN_N}
N 2140 1100 1820 1100 {lab=WIN_N}
N 1780 1040 1760 1040 {lab=WIN}
N 1760 1040 1760 1160 {lab=WIN}
N 1760 1160 1780 1160 {lab=WIN}
N 1380 1100 1600 1100 {lab=armed}
N 1600 1100 1600 920 {lab=armed}
N 1600 920 1780 920 {lab=armed}
N 1600 1100 1600 1260 {lab=armed}
N 1600 1260 1920 1260 {lab=armed}
N 1920 1260 1920 1160 {lab=armed}
N 1920 1160 1940 1160 {lab=armed}
N 1780 800 1760 800 {lab=rst}
N 2100 1160 2080 1160 {lab=rst}
N 1760 1060 1740 1060 {lab=WIN}
N 2820 1040 2830 1040 {lab=VDD}
N 2830 1040 2830 1010 {lab=VDD}
N 2830 1010 2820 1010 {lab=VDD}
N 2820 1010 2820 990 {lab=VDD}
N 2820 1160 2830 1160 {lab=VSS}
N 2830 1160 2830 1190 {lab=VSS}
N 2830 1190 2820 1190 {lab=VSS}
N 2820 1190 2820 1210 {lab=VSS}
N 2820 1070 2820 1130 {lab=win_n_inv}
N 2780 1040 2760 1040 {lab=WIN_N}
N 2760 1040 2760 1160 {lab=WIN_N}
N 2760 1160 2780 1160 {lab=WIN_N}
N 2140 1100 2760 1100 {lab=WIN_N}
N 3320 1040 3330 1040 {lab=VDD}
N 3330 1040 3330 1010 {lab=VDD}
N 3330 1010 3320 1010 {lab=VDD}
N 3320 1010 3320 990 {lab=VDD}
N 3520 1040 3530 1040 {lab=VDD}
N 3530 1040 3530 1010 {lab=VDD}
N 3530 1010 3520 1010 {lab=VDD}
N 3520 1010 3520 990 {lab=VDD}
N 3320 1070 3320 1130 {lab=win_req_n}
N 3520 1070 3520 1100 {lab=win_req_n}
N 3520 1100 3320 1100 {lab=win_req_n}
N 3320 1190 3320 1250 {lab=win_req_stack}
N 3330 1160 3330 1310 {lab=VSS}
N 3330 1310 3320 1310 {lab=VSS}
N 3320 1160 3330 1160 {lab=VSS}
N 3320 1280 3330 1280 {lab=VSS}
N 3320 1310 3320 1330 {lab=VSS}
N 3280 1040 3260 1040 {lab=q}
N 3260 1040 3260 1160 {lab=q}
N 3260 1160 3280 1160 {lab=q}
N 2820 1100 3100 1100 {lab=win_n_inv}
N 3100 1100 3100 1280 {lab=win_n_inv}
N 3100 1280 3280 1280 {lab=win_n_inv}
N 3100 1100 3100 920 {lab=win_n_inv}
N 3100 920 3460 920 {lab=win_n_inv}
N 3460 920 3460 1040 {lab=win_n_inv}
N 3460 1040 3480 1040 {lab=win_n_inv}
N 3260 1100 3240 1100 {lab=q}
N 3920 1040 3930 1040 {lab=VDD}
N 3930 1040 3930 1010 {lab=VDD}
N 3930 1010 3920 1010 {lab=VDD}
N 3920 1010 3920 990 {lab=VDD}
N 3920 1160 3930 1160 {lab=VSS}
N 3930 1160 3930 1190 {lab=VSS}
N 3930 1190 3920 1190 {lab=VSS}
N 3920 1190 3920 1210 {lab=VSS}
N 3920 1070 3920 1130 {lab=win_req}
N 3880 1040 3860 1040 {lab=win_req_n}
N 3860 1040 3860 1160 {lab=win_req_n}
N 3860 1160 3880 1160 {lab=win_req_n}
N 3520 1100 3860 1100 {lab=win_req_n}
N 4420 1040 4430 1040 {lab=VDD}
N 4430 1040 4430 1010 {lab=VDD}
N 4430 1010 4420 1010 {lab=VDD}
N 4420 1010 4420 990 {lab=VDD}
N 4620 1040 4630 1040 {lab=VDD}
N 4630 1040 4630 1010 {lab=VDD}
N 4630 1010 4620 1010 {lab=VDD}
N 4620 1010 4620 990 {lab=VDD}
N 4420 1070 4420 1130 {lab=win_late_n}
N 4620 1070 4620 1100 {lab=win_late_n}
N 4620 1100 4420 1100 {lab=win_late_n}
N 4420 1190 4420 1250 {lab=late_stack}
N 4430 1160 4430 1310 {lab=VSS}
N 4430 1310 4420 1310 {lab=VSS}
N 4420 1160 4430 1160 {lab=VSS}
N 4420 1280 4430 1280 {lab=VSS}
N 4420 1310 4420 1330 {lab=VSS}
N 4380 1040 4360 1040 {lab=win_req}
N 4360 1040 4360 1160 {lab=win_req}
N 4360 1160 4380 1160 {lab=win_req}
N 3920 1100 4360 1100 {lab=win_req}
N 4580 1040 4560 1040 {lab=q}
N 4380 1280 4340 1280 {lab=q}
N 5320 1070 5320 1130 {lab=WIN}
N 5320 1160 5330 1160 {lab=VSS}
N 5330 1160 5330 1190 {lab=VSS}
N 5330 1190 5320 1190 {lab=VSS}
N 5320 1190 5320 1210 {lab=VSS}
N 5320 1040 5330 1040 {lab=VDD}
N 5330 1040 5330 980 {lab=VDD}
N 5330 980 5370 980 {lab=VDD}
N 5320 1010 5320 900 {lab=VG}
N 5320 900 5120 900 {lab=VG}
N 4420 1100 5200 1100 {lab=win_late_n}
N 5200 1100 5200 1040 {lab=win_late_n}
N 5200 1040 5280 1040 {lab=win_late_n}
N 3600 1100 3600 1420 {lab=win_req_n}
N 3600 1420 5240 1420 {lab=win_req_n}
N 5240 1420 5240 1160 {lab=win_req_n}
N 5240 1160 5280 1160 {lab=win_req_n}
N 6120 1040 6120 1020 {lab=VDD}
N 6120 1070 6130 1070 {lab=VSS}
N 6130 1070 6130 1140 {lab=VSS}
N 5320 1100 6120 1100 {lab=WIN}
N 4100 1100 4100 840 {lab=win_req}
N 4100 840 6040 840 {lab=win_req}
N 6040 840 6040 1070 {lab=win_req}
N 6040 1070 6080 1070 {lab=win_req}
N 5800 1100 5800 1220 {lab=WIN}
N 5800 1220 6900 1220 {lab=WIN}
N 2640 1100 2640 1500 {lab=WIN_N}
N 2640 1500 6900 1500 {lab=WIN_N}
N 1000 1100 1000 1540 {lab=CRST}
N 1000 1540 6900 1540 {lab=CRST}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -60 0 0 {name=MP1 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MN1 w=0.3u l=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -60 0 0 {name=MP2 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=MN2 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -60 0 0 {name=MP3 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 60 0 0 {name=MN3 w=0.3u l=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -60 0 0 {name=MP4 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -60 0 0 {name=MP5 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -60 0 0 {name=MP6 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 60 0 0 {name=MN4 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 180 0 0 {name=MN5 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MN6 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -60 0 0 {name=MP7 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -60 0 0 {name=MP8 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 60 0 0 {name=MN7 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 180 0 0 {name=MN8 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -60 0 0 {name=MP9 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -60 0 0 {name=MP10 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 60 0 0 {name=MN9 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 180 0 0 {name=MN10 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 920 0 0 {name=MP11 w=0.4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=MP12 w=0.4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1160 0 0 {name=MN11 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1160 0 0 {name=MN12 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 920 0 0 {name=MP13 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MP14 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1160 0 0 {name=MN13 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1160 0 0 {name=MN14 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 920 0 0 {name=MP15 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1040 0 0 {name=MP16 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1160 0 0 {name=MN15 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1160 0 0 {name=MN16 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1040 0 0 {name=MP17 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1160 0 0 {name=MN17 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1040 0 0 {name=MP18 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1040 0 0 {name=MP19 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1160 0 0 {name=MN18 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1280 0 0 {name=MN19 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 1040 0 0 {name=MP20 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 1160 0 0 {name=MN20 w=0.6u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4850 -120 0 0 {name=MP21 w=0.4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4870 0 0 0 {name=RT w=0.5e-6 l=196e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4850 200 0 0 {name=MN21 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 30 0 0 {name=MN23 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5960 60 0 0 {name=MP22 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5960 180 0 0 {name=MN22 w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1040 0 0 {name=MP23 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1160 0 0 {name=MN24 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 800 0 0 {name=MP24 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 1160 0 0 {name=MN25 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4850 -240 0 0 {name=MP25 w=1.2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 1040 0 0 {name=MP26 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 1160 0 0 {name=MN26 w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 1070 0 0 {name=MN27 w=4u l=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 1040 0 0 {name=MP27 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 1040 0 0 {name=MP28 w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 1160 0 0 {name=MN28 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 1280 0 0 {name=MN29 w=0.4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} -100 0 0 0 {name=p1 lab=PULSE}
C {ipin.sym} -100 400 0 0 {name=p2 lab=EXP}
C {opin.sym} 6900 1220 0 0 {name=p3 lab=WIN}
C {opin.sym} 6900 1500 0 0 {name=p4 lab=WIN_N}
C {opin.sym} 6900 1540 0 0 {name=p5 lab=CRST}
C {iopin.sym} 5120 900 0 1 {name=p6 lab=VG}
C {iopin.sym} -100 -300 0 1 {name=p7 lab=VDD}
C {iopin.sym} -100 1660 0 1 {name=p8 lab=VSS}
C {ipin.sym} -100 1100 0 0 {name=p9 lab=RST_N}
C {vdd.sym} -40 -300 0 0 {name=l1 lab=VDD global=false}
C {gnd.sym} -40 1660 0 0 {name=l2 lab=VSS global=false}
C {vdd.sym} 120 -110 0 0 {name=l3 lab=VDD global=false}
C {gnd.sym} 120 110 0 0 {name=l4 lab=VSS global=false}
C {vdd.sym} 720 -110 0 0 {name=l5 lab=VDD global=false}
C {gnd.sym} 720 110 0 0 {name=l6 lab=VSS global=false}
C {vdd.sym} 1320 -110 0 0 {name=l7 lab=VDD global=false}
C {gnd.sym} 1320 110 0 0 {name=l8 lab=VSS global=false}
C {lab_wire.sym} 400 0 0 0 {name=l9 sig_type=std_logic lab=pulse_inv}
C {lab_wire.sym} 1000 0 0 0 {name=l10 sig_type=std_logic lab=pulse_late}
C {vdd.sym} 2120 -110 0 0 {name=l11 lab=VDD global=false}
C {vdd.sym} 2320 -110 0 0 {name=l12 lab=VDD global=false}
C {vdd.sym} 2520 -110 0 0 {name=l13 lab=VDD global=false}
C {gnd.sym} 2120 350 0 0 {name=l14 lab=VSS global=false}
C {lab_wire.sym} 1600 0 0 0 {name=l15 sig_type=std_logic lab=pulse_late_n}
C {lab_pin.sym} 2460 -60 0 0 {name=l16 sig_type=std_logic lab=EXP}
C {lab_wire.sym} 2120 120 0 0 {name=l17 sig_type=std_logic lab=set_mid1}
C {lab_wire.sym} 2120 240 0 0 {name=l18 sig_type=std_logic lab=set_mid2}
C {vdd.sym} 2920 -110 0 0 {name=l19 lab=VDD global=false}
C {vdd.sym} 3520 -110 0 0 {name=l20 lab=VDD global=false}
C {gnd.sym} 2920 230 0 0 {name=l21 lab=VSS global=false}
C {lab_wire.sym} 2700 0 0 0 {name=l22 sig_type=std_logic lab=set_n}
C {lab_wire.sym} 2920 120 0 0 {name=l23 sig_type=std_logic lab=q_stack}
C {vdd.sym} 3920 -110 0 0 {name=l24 lab=VDD global=false}
C {vdd.sym} 4120 -110 0 0 {name=l25 lab=VDD global=false}
C {gnd.sym} 3920 230 0 0 {name=l26 lab=VSS global=false}
C {lab_wire.sym} 3700 0 0 0 {name=l27 sig_type=std_logic lab=q}
C {lab_wire.sym} 3920 120 0 0 {name=l28 sig_type=std_logic lab=qn_stack}
C {lab_wire.sym} 4240 300 0 0 {name=l29 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 4060 -60 0 0 {name=l30 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 3840 180 0 0 {name=l31 sig_type=std_logic lab=reset_n}
C {vdd.sym} 4870 -290 0 0 {name=l32 lab=VDD global=false}
C {lab_wire.sym} 4870 -180 0 0 {name=l33 sig_type=std_logic lab=timer_src}
C {lab_wire.sym} 4600 -60 0 0 {name=l34 sig_type=std_logic lab=timer_top}
C {gnd.sym} 4360 80 0 0 {name=l35 lab=VSS global=false}
C {gnd.sym} 4870 250 0 0 {name=l36 lab=VSS global=false}
C {lab_pin.sym} 4810 -240 0 0 {name=l37 sig_type=std_logic lab=rst}
C {lab_pin.sym} 4810 -120 0 0 {name=l38 sig_type=std_logic lab=WIN_N}
C {vdd.sym} 5980 10 0 0 {name=l39 lab=VDD global=false}
C {gnd.sym} 5980 230 0 0 {name=l40 lab=VSS global=false}
C {lab_wire.sym} 5500 120 0 0 {name=l41 sig_type=std_logic lab=timer}
C {lab_pin.sym} 6160 120 0 1 {name=l42 sig_type=std_logic lab=reset_n}
C {vdd.sym} 120 990 0 0 {name=l43 lab=VDD global=false}
C {gnd.sym} 120 1210 0 0 {name=l44 lab=VSS global=false}
C {lab_pin.sym} 240 1100 0 1 {name=l45 sig_type=std_logic lab=rst}
C {gnd.sym} 620 1210 0 0 {name=l46 lab=VSS global=false}
C {gnd.sym} 780 1210 0 0 {name=l47 lab=VSS global=false}
C {vdd.sym} 620 870 0 0 {name=l48 lab=VDD global=false}
C {lab_wire.sym} 620 980 0 0 {name=l49 sig_type=std_logic lab=crst_stack}
C {lab_pin.sym} 540 1100 0 0 {name=l50 sig_type=std_logic lab=win_n_inv}
C {lab_pin.sym} 560 920 0 0 {name=l51 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 1160 0 0 {name=l52 sig_type=std_logic lab=q}
C {gnd.sym} 1220 1210 0 0 {name=l53 lab=VSS global=false}
C {gnd.sym} 1380 1210 0 0 {name=l54 lab=VSS global=false}
C {vdd.sym} 1220 870 0 0 {name=l55 lab=VDD global=false}
C {lab_wire.sym} 1000 1100 0 0 {name=l56 sig_type=std_logic lab=CRST}
C {lab_wire.sym} 1220 980 0 0 {name=l57 sig_type=std_logic lab=armed_stack}
C {lab_pin.sym} 1160 920 0 0 {name=l58 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1320 1160 0 0 {name=l59 sig_type=std_logic lab=q_n}
C {gnd.sym} 1820 1210 0 0 {name=l60 lab=VSS global=false}
C {gnd.sym} 1980 1210 0 0 {name=l61 lab=VSS global=false}
C {gnd.sym} 2140 1210 0 0 {name=l62 lab=VSS global=false}
C {vdd.sym} 1820 750 0 0 {name=l63 lab=VDD global=false}
C {lab_wire.sym} 1500 1100 0 0 {name=l64 sig_type=std_logic lab=armed}
C {lab_wire.sym} 1820 860 0 0 {name=l65 sig_type=std_logic lab=winn_top}
C {lab_wire.sym} 1820 980 0 0 {name=l66 sig_type=std_logic lab=winn_stack}
C {lab_pin.sym} 1760 800 0 0 {name=l67 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2080 1160 0 0 {name=l68 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1740 1060 0 0 {name=l69 sig_type=std_logic lab=WIN}
C {vdd.sym} 2820 990 0 0 {name=l70 lab=VDD global=false}
C {gnd.sym} 2820 1210 0 0 {name=l71 lab=VSS global=false}
C {vdd.sym} 3320 990 0 0 {name=l72 lab=VDD global=false}
C {vdd.sym} 3520 990 0 0 {name=l73 lab=VDD global=false}
C {gnd.sym} 3320 1330 0 0 {name=l74 lab=VSS global=false}
C {lab_wire.sym} 2950 1100 0 0 {name=l75 sig_type=std_logic lab=win_n_inv}
C {lab_pin.sym} 3240 1100 0 0 {name=l76 sig_type=std_logic lab=q}
C {lab_wire.sym} 3320 1220 0 0 {name=l77 sig_type=std_logic lab=win_req_stack}
C {vdd.sym} 3920 990 0 0 {name=l78 lab=VDD global=false}
C {gnd.sym} 3920 1210 0 0 {name=l79 lab=VSS global=false}
C {lab_wire.sym} 3650 1100 0 0 {name=l80 sig_type=std_logic lab=win_req_n}
C {vdd.sym} 4420 990 0 0 {name=l81 lab=VDD global=false}
C {vdd.sym} 4620 990 0 0 {name=l82 lab=VDD global=false}
C {gnd.sym} 4420 1330 0 0 {name=l83 lab=VSS global=false}
C {lab_wire.sym} 4150 1100 0 0 {name=l84 sig_type=std_logic lab=win_req}
C {lab_pin.sym} 4560 1040 0 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 4340 1280 0 0 {name=l86 sig_type=std_logic lab=q}
C {lab_wire.sym} 4420 1220 0 0 {name=l87 sig_type=std_logic lab=late_stack}
C {gnd.sym} 5320 1210 0 0 {name=l88 lab=VSS global=false}
C {vdd.sym} 5370 980 0 0 {name=l89 lab=VDD global=false}
C {lab_wire.sym} 4900 1100 0 0 {name=l90 sig_type=std_logic lab=win_late_n}
C {vdd.sym} 6120 1020 0 0 {name=l91 lab=VDD global=false}
C {gnd.sym} 6130 1140 0 0 {name=l92 lab=VSS global=false}
