v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=OUTP dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=S dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout}
T {OUTP} -55 -26 0 0 0.2 0.2 {}
T {OUTN} 55 -26 0 1 0.2 0.2 {}
T {S} -55 14 0 0 0.2 0.2 {}
T {B} 55 14 0 1 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
