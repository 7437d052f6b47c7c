v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} -50 65 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42 -77.5 -37 {name=IREP dir=in}
T {IREP} -55 -46 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22 82.5 -17 {name=VG dir=out}
T {VG} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2 82.5 2 {name=VC dir=out}
T {VC} 55 -6 0 1 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17 -77.5 22 {name=VDD dir=inout}
T {VDD} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37 -77.5 42 {name=VSS dir=inout}
T {VSS} -55 34 0 0 0.2 0.2 {}
L 4 60 18 80 18 {}
B 5 77.5 15.5 82.5 20.5 {name=VGD dir=out}
T {VGD} 55 12 0 1 0.2 0.2 {}
L 4 60 35.5 80 35.5 {}
B 5 77.5 33 82.5 38 {name=VCD dir=out}
T {VCD} 55 29.5 0 1 0.2 0.2 {}
