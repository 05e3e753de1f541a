v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {dly_line.sym    32-step switched-load delay line} -80 -100 0 0 0.2 0.2 {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=code[4:0] dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
T {in} -55 -27 0 0 0.15 0.15 {}
T {code[4:0]} -55 13 0 0 0.15 0.15 {}
T {out} 30 -7 0 0 0.15 0.15 {}
T {@symname} 0 -15 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 0 0 0 0.2 0.2 {hcenter=true}
