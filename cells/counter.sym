v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 97.5 {}
T {@symname} -50 -110 0 0 0.25 0.25 {}
T {@name} -50 102.5 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=WIN dir=in}
T {WIN} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WIN_N dir=in}
T {WIN_N} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CRST dir=in}
T {CRST} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RST_N dir=in}
T {RST_N} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VC dir=inout}
T {VC} -55 14 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=OUT dir=out}
T {OUT} 55 -66 0 1 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
T {VDD} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {VSS} -55 54 0 0 0.2 0.2 {}
L 4 -80 77.5 -60 77.5 {}
B 5 -82.5 75 -77.5 80 {name=VG dir=inout}
T {VG} -55 71.5 0 0 0.2 0.2 {}
