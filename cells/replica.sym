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
B 5 -82.5 -42.5 -77.5 -37.5 {name=IREP dir=in}
T {IREP} -55 -46 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VG dir=out}
T {VG} 55 -46 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VC dir=out}
T {VC} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBN dir=out}
T {VBN} 55 -6 0 1 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
T {VDD} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {VSS} -55 34 0 0 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VGD dir=out}
T {VGD} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VCD dir=out}
T {VCD} 55 34 0 1 0.2 0.2 {}
