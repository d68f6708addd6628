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
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=OUTP dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=S dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=BODY dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=NISO dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=SUB dir=inout}
T {OUTP} -55 -46 0 0 0.2 0.2 {}
T {OUTN} 55 -46 0 1 0.2 0.2 {}
T {S} -55 -6 0 0 0.2 0.2 {}
T {BODY} 55 -6 0 1 0.2 0.2 {}
T {NISO} -55 34 0 0 0.2 0.2 {}
T {SUB} 55 34 0 1 0.2 0.2 {}
T {@symname} -40 -16 0 0 0.25 0.25 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
