v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {ser_div.sym    Divide-by-two load clock for the serialiser} -100 -140 0 0 0.2 0.2 {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=p0 dir=in}
L 4 -100 -60 -80 -60 {}
T {p0} -75 -66 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=p180 dir=in}
L 4 -100 -40 -80 -40 {}
T {p180} -75 -46 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rst_n dir=in}
L 4 -100 -20 -80 -20 {}
T {rst_n} -75 -26 0 0 0.12 0.12 {}
B 5 97.5 -62.5 102.5 -57.5 {name=clk250 dir=out}
L 4 80 -60 100 -60 {}
T {clk250} 75 -66 0 1 0.12 0.12 {}
B 5 97.5 -42.5 102.5 -37.5 {name=clk250_n dir=out}
L 4 80 -40 100 -40 {}
T {clk250_n} 75 -46 0 1 0.12 0.12 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
