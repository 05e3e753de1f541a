v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {therm_enc.sym    Quarter-rate Gray pairs to thermometer words} -100 -180 0 0 0.2 0.2 {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=qm[3:0] dir=in}
L 4 -100 -100 -80 -100 {}
T {qm[3:0]} -75 -106 0 0 0.12 0.12 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ql[3:0] dir=in}
L 4 -100 -80 -80 -80 {}
T {ql[3:0]} -75 -86 0 0 0.12 0.12 {}
B 5 97.5 -102.5 102.5 -97.5 {name=qa[3:0] dir=out}
L 4 80 -100 100 -100 {}
T {qa[3:0]} 75 -106 0 1 0.12 0.12 {}
B 5 97.5 -82.5 102.5 -77.5 {name=qb[3:0] dir=out}
L 4 80 -80 100 -80 {}
T {qb[3:0]} 75 -86 0 1 0.12 0.12 {}
B 5 97.5 -62.5 102.5 -57.5 {name=qc[3:0] dir=out}
L 4 80 -60 100 -60 {}
T {qc[3:0]} 75 -66 0 1 0.12 0.12 {}
B 5 97.5 -42.5 102.5 -37.5 {name=qmid1[3:0] dir=out}
L 4 80 -40 100 -40 {}
T {qmid1[3:0]} 75 -46 0 1 0.12 0.12 {}
B 5 97.5 -22.5 102.5 -17.5 {name=qmid2[3:0] dir=out}
L 4 80 -20 100 -20 {}
T {qmid2[3:0]} 75 -26 0 1 0.12 0.12 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
