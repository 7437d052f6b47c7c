v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
T {@symname} -50 -70 0 0 0.25 0.25 {}
T {@name} -50 45 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22 -77.5 -17 {name=COL dir=inout}
T {COL} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2 -77.5 2 {name=IBN dir=in}
T {IBN} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17 -77.5 22 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.2 0.2 {}
