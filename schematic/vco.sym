v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -60 -60 -80 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=OUTP dir=inout}
T {OUTP} -55 -64 0 0 0.2 0.2 {}
L 4 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=OUTN dir=inout}
T {OUTN} -55 -44 0 0 0.2 0.2 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VCTRL dir=inout}
T {VCTRL} -55 -24 0 0 0.2 0.2 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=B0 dir=inout}
T {B0} -55 -4 0 0 0.2 0.2 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=B1 dir=inout}
T {B1} -55 16 0 0 0.2 0.2 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=B2 dir=inout}
T {B2} -55 36 0 0 0.2 0.2 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=B3 dir=inout}
T {B3} -55 56 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=VDD dir=inout}
T {VDD} 55 -64 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VSS dir=inout}
T {VSS} 55 -44 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VB1 dir=inout}
T {VB1} 55 -24 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VB2 dir=inout}
T {VB2} 55 -4 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VT dir=inout}
T {VT} 55 16 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=LC dir=inout}
T {LC} 55 36 0 1 0.2 0.2 {}
T {@symname} -20 -6 0 0 0.25 0.25 {}
T {@name} -20 -100 0 0 0.2 0.2 {}
