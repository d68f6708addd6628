v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=P dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=N dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B0 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=B1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=B2 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=B3 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VMID dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
T {P} -55 -44 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {B0} -55 -24 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {B1} -55 -4 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {B2} -55 16 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {B3} -55 36 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {N} 55 -44 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {VMID} 55 -24 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {VSS} 55 -4 0 1 0.2 0.2 {}
T {@symname} -40 -56 0 0 0.25 0.25 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
