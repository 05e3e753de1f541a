v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {zq_rep.sym    Impedance replica of one segment} -80 -180 0 0 0.2 0.2 {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=zpu[4:0] dir=in}
L 4 -100 -80 -80 -80 {}
T {zpu[4:0]} -75 -85 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=zpd[4:0] dir=in}
L 4 -100 -40 -80 -40 {}
T {zpd[4:0]} -75 -45 0 0 0.12 0.12 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -5 0 0 0.12 0.12 {}
B 5 97.5 -82.5 102.5 -77.5 {name=zq dir=inout}
L 4 100 -80 80 -80 {}
T {zq} 75 -85 0 1 0.12 0.12 {}
B 5 97.5 -42.5 102.5 -37.5 {name=zmid dir=out}
L 4 100 -40 80 -40 {}
T {zmid} 75 -45 0 1 0.12 0.12 {}
B 5 97.5 -2.5 102.5 2.5 {name=half dir=out}
L 4 100 0 80 0 {}
T {half} 75 -5 0 1 0.12 0.12 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 100 40 80 40 {}
T {vdd} 75 35 0 1 0.12 0.12 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 100 80 80 80 {}
T {vss} 75 75 0 1 0.12 0.12 {}
T {@symname} 0 80 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 100 0 0 0.2 0.2 {hcenter=true}
