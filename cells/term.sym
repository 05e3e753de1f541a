v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {term.sym    Centre-tapped 50 ohm termination} -60 -120 0 0 0.2 0.2 {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pad dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 -40 -60 -40 {}
T {pad} -55 -45 0 0 0.12 0.12 {}
L 4 -80 -20 -60 -20 {}
T {en} -55 -25 0 0 0.12 0.12 {}
L 4 -80 0 -60 0 {}
T {vdd} -55 -5 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {vss} -55 15 0 0 0.12 0.12 {}
T {@symname} 0 20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 40 0 0 0.2 0.2 {hcenter=true}
