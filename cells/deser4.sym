v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {deser4.sym    1:4 deserialiser} -80 -160 0 0 0.2 0.2 {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=d dir=in}
L 4 -100 -80 -80 -80 {}
T {d} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
L 4 -100 -60 -80 -60 {}
T {clk} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk500 dir=in}
L 4 -100 -40 -80 -40 {}
T {clk500} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk250 dir=in}
L 4 -100 -20 -80 -20 {}
T {clk250} -75 -26 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=q[3:0] dir=out}
L 4 80 -80 100 -80 {}
T {q[3:0]} 75 -86 0 1 0.15 0.15 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
L 4 -20 -100 -20 -120 {}
T {vdd} -17 -96 0 0 0.15 0.15 {}
B 5 17.5 117.5 22.5 122.5 {name=vss dir=inout}
L 4 20 100 20 120 {}
T {vss} 23 84 0 0 0.15 0.15 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
