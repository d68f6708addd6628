v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VT dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VB1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VB2 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {VDD} -55 -46 0 0 0.2 0.2 {}
T {VT} -55 -6 0 0 0.2 0.2 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
T {VB1} 55 -26 0 1 0.2 0.2 {}
T {VB2} 55 14 0 1 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
