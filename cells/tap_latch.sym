v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {tap_latch.sym    Post-tap hold latches of one slot} -100 -100 0 0 0.2 0.2 {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d[2:0] dir=in}
L 4 -80 -20 -60 -20 {}
T {d[2:0]} -55 -26 0 0 0.12 0.12 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ck dir=in}
L 4 -80 20 -60 20 {}
T {ck} -55 14 0 0 0.12 0.12 {}
B 5 77.5 -22.5 82.5 -17.5 {name=q[2:0] dir=out}
L 4 60 -20 80 -20 {}
T {q[2:0]} 55 -26 0 1 0.12 0.12 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 5 0 0 0.2 0.2 {hcenter=true}
