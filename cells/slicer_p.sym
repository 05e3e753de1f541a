v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {slicer_p.sym    StrongARM slicer, PMOS input} -80 -140 0 0 0.2 0.2 {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=in}
L 4 -100 -60 -80 -60 {}
T {in} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ref dir=in}
L 4 -100 -40 -80 -40 {}
T {ref} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
L 4 -100 -20 -80 -20 {}
T {clk} -75 -26 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=q dir=out}
L 4 80 -60 100 -60 {}
T {q} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=qb dir=out}
L 4 80 -40 100 -40 {}
T {qb} 75 -46 0 1 0.15 0.15 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdd dir=inout}
L 4 -20 -80 -20 -100 {}
T {vdd} -17 -76 0 0 0.15 0.15 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
L 4 20 80 20 100 {}
T {vss} 23 64 0 0 0.15 0.15 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
