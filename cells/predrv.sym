v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {predrv.sym    Gated pre-drivers of the output legs} -100 -260 0 0 0.2 0.2 {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 300 {}
L 4 80 300 -80 300 {}
L 4 -80 300 -80 -220 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=a dir=in}
L 7 -100 -180 -80 -180 {}
T {a} -75 -188 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=b dir=in}
L 7 -100 -140 -80 -140 {}
T {b} -75 -148 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=c dir=in}
L 7 -100 -100 -80 -100 {}
T {c} -75 -108 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=mid1 dir=in}
L 7 -100 -60 -80 -60 {}
T {mid1} -75 -68 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=mid2 dir=in}
L 7 -100 -20 -80 -20 {}
T {mid2} -75 -28 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
L 7 -100 20 -80 20 {}
T {en} -75 12 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=zpu[4:0] dir=in}
L 7 -100 60 -80 60 {}
T {zpu[4:0]} -75 52 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=zpd[4:0] dir=in}
L 7 -100 100 -80 100 {}
T {zpd[4:0]} -75 92 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=trim1[3:0] dir=in}
L 7 -100 140 -80 140 {}
T {trim1[3:0]} -75 132 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=trim2[3:0] dir=in}
L 7 -100 180 -80 180 {}
T {trim2[3:0]} -75 172 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=prev[2:0] dir=in}
L 7 -100 220 -80 220 {}
T {prev[2:0]} -75 212 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=ffe[1:0] dir=in}
L 7 -100 260 -80 260 {}
T {ffe[1:0]} -75 252 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=pg[23:0] dir=out}
L 7 80 -40 100 -40 {}
T {pg[23:0]} 75 -48 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=ng[23:0] dir=out}
L 7 80 40 100 40 {}
T {ng[23:0]} 75 32 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=pgf1[2:0] dir=out}
L 7 80 80 100 80 {}
T {pgf1[2:0]} 75 72 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=pgf2[2:0] dir=out}
L 7 80 120 100 120 {}
T {pgf2[2:0]} 75 112 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=ngf1[2:0] dir=out}
L 7 80 160 100 160 {}
T {ngf1[2:0]} 75 152 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=ngf2[2:0] dir=out}
L 7 80 200 100 200 {}
T {ngf2[2:0]} 75 192 0 1 0.15 0.15 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
L 7 0 -240 0 -220 {}
B 5 -2.5 317.5 2.5 322.5 {name=vss dir=inout}
L 7 0 300 0 320 {}
T {@symname} 0 230 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 260 0 0 0.2 0.2 {hcenter=true}
