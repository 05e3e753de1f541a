v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {lvl_rep.sym    Level replica of the driver} -80 -240 0 0 0.2 0.2 {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=zpu[4:0] dir=in}
L 4 -100 -140 -80 -140 {}
T {zpu[4:0]} -75 -145 0 0 0.12 0.12 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=zpd[4:0] dir=in}
L 4 -100 -100 -80 -100 {}
T {zpd[4:0]} -75 -105 0 0 0.12 0.12 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=trim1[3:0] dir=in}
L 4 -100 -60 -80 -60 {}
T {trim1[3:0]} -75 -65 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim2[3:0] dir=in}
L 4 -100 -20 -80 -20 {}
T {trim2[3:0]} -75 -25 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
L 4 -100 20 -80 20 {}
T {en} -75 15 0 0 0.12 0.12 {}
B 5 97.5 -142.5 102.5 -137.5 {name=lvl0 dir=out}
L 4 100 -140 80 -140 {}
T {lvl0} 75 -145 0 1 0.12 0.12 {}
B 5 97.5 -102.5 102.5 -97.5 {name=lvl1 dir=out}
L 4 100 -100 80 -100 {}
T {lvl1} 75 -105 0 1 0.12 0.12 {}
B 5 97.5 -62.5 102.5 -57.5 {name=lvl2 dir=out}
L 4 100 -60 80 -60 {}
T {lvl2} 75 -65 0 1 0.12 0.12 {}
B 5 97.5 -22.5 102.5 -17.5 {name=lvl3 dir=out}
L 4 100 -20 80 -20 {}
T {lvl3} 75 -25 0 1 0.12 0.12 {}
B 5 97.5 17.5 102.5 22.5 {name=tap1 dir=out}
L 4 100 20 80 20 {}
T {tap1} 75 15 0 1 0.12 0.12 {}
B 5 97.5 57.5 102.5 62.5 {name=tap2 dir=out}
L 4 100 60 80 60 {}
T {tap2} 75 55 0 1 0.12 0.12 {}
B 5 97.5 97.5 102.5 102.5 {name=vdd dir=inout}
L 4 100 100 80 100 {}
T {vdd} 75 95 0 1 0.12 0.12 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 4 100 140 80 140 {}
T {vss} 75 135 0 1 0.12 0.12 {}
T {@symname} 0 140 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 160 0 0 0.2 0.2 {hcenter=true}
