v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {mux4q.sym    Quarter-rate 4:1 mux on four phases} -100 -180 0 0 0.2 0.2 {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=d[3:0] dir=in}
L 4 -100 -100 -80 -100 {}
T {d[3:0]} -75 -106 0 0 0.12 0.12 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=p0 dir=in}
L 4 -100 -80 -80 -80 {}
T {p0} -75 -86 0 0 0.12 0.12 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=p90 dir=in}
L 4 -100 -60 -80 -60 {}
T {p90} -75 -66 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=p180 dir=in}
L 4 -100 -40 -80 -40 {}
T {p180} -75 -46 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=p270 dir=in}
L 4 -100 -20 -80 -20 {}
T {p270} -75 -26 0 0 0.12 0.12 {}
B 5 97.5 -102.5 102.5 -97.5 {name=y dir=out}
L 4 80 -100 100 -100 {}
T {y} 75 -106 0 1 0.12 0.12 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
