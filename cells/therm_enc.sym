v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {therm_enc.sym    Gray pair to thermometer and level flags} -100 -180 0 0 0.2 0.2 {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=msb dir=in}
L 4 -100 -100 -80 -100 {}
T {msb} -75 -106 0 0 0.12 0.12 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=lsb dir=in}
L 4 -100 -80 -80 -80 {}
T {lsb} -75 -86 0 0 0.12 0.12 {}
B 5 97.5 -102.5 102.5 -97.5 {name=a dir=out}
L 4 80 -100 100 -100 {}
T {a} 75 -106 0 1 0.12 0.12 {}
B 5 97.5 -82.5 102.5 -77.5 {name=b dir=out}
L 4 80 -80 100 -80 {}
T {b} 75 -86 0 1 0.12 0.12 {}
B 5 97.5 -62.5 102.5 -57.5 {name=c dir=out}
L 4 80 -60 100 -60 {}
T {c} 75 -66 0 1 0.12 0.12 {}
B 5 97.5 -42.5 102.5 -37.5 {name=mid1 dir=out}
L 4 80 -40 100 -40 {}
T {mid1} 75 -46 0 1 0.12 0.12 {}
B 5 97.5 -22.5 102.5 -17.5 {name=mid2 dir=out}
L 4 80 -20 100 -20 {}
T {mid2} 75 -26 0 1 0.12 0.12 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
