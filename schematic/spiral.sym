v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LA dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=LB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=LC dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=SUB dir=inout}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
T {LA} -55 -24 0 0 0.2 0.2 {}
T {LB} 55 -24 0 1 0.2 0.2 {}
T {LC} -55 16 0 0 0.2 0.2 {}
T {SUB} 55 16 0 1 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
