v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {drv_out.sym    SST output stage, three segments and trims} -100 -120 0 0 0.2 0.2 {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pg[23:0] dir=in}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ng[23:0] dir=in}
L 7 -100 30 -80 30 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pgf1[2:0] dir=in}
L 7 -100 50 -80 50 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pgf2[2:0] dir=in}
L 7 -100 70 -80 70 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ngf1[2:0] dir=in}
L 7 -100 90 -80 90 {}
B 5 -102.5 107.5 -97.5 112.5 {name=ngf2[2:0] dir=in}
L 7 -100 110 -80 110 {}
B 5 97.5 -2.5 102.5 2.5 {name=pad dir=inout}
L 7 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 7 0 120 0 140 {}
T {pg[23:0]} -75 -40 0 0 0.15 0.15 {}
T {ng[23:0]} -75 20 0 0 0.15 0.15 {}
T {pgf1[2:0]} -75 42 0 0 0.15 0.15 {}
T {pgf2[2:0]} -75 62 0 0 0.15 0.15 {}
T {ngf1[2:0]} -75 82 0 0 0.15 0.15 {}
T {ngf2[2:0]} -75 102 0 0 0.15 0.15 {}
T {pad} 50 -10 0 0 0.15 0.15 {}
T {@symname} 0 -60 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
