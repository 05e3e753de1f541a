v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {ser2.sym    2:1 flop stage of the serialiser} -100 -140 0 0 0.2 0.2 {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=d[7:0] dir=in}
L 4 -100 -60 -80 -60 {}
T {d[7:0]} -75 -66 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk250 dir=in}
L 4 -100 -40 -80 -40 {}
T {clk250} -75 -46 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=p0 dir=in}
L 4 -100 -20 -80 -20 {}
T {p0} -75 -26 0 0 0.12 0.12 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=p90 dir=in}
L 4 -100 0 -80 0 {}
T {p90} -75 -6 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=p180 dir=in}
L 4 -100 20 -80 20 {}
T {p180} -75 14 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=p270 dir=in}
L 4 -100 40 -80 40 {}
T {p270} -75 34 0 0 0.12 0.12 {}
B 5 97.5 -62.5 102.5 -57.5 {name=q[3:0] dir=out}
L 4 80 -60 100 -60 {}
T {q[3:0]} 75 -66 0 1 0.12 0.12 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
