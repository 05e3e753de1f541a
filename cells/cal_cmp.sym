v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {cal_cmp.sym    Calibration comparator with input swap} -80 -280 0 0 0.2 0.2 {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=half dir=in}
L 4 -100 -180 -80 -180 {}
T {half} -75 -185 0 0 0.12 0.12 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=zq dir=in}
L 4 -100 -140 -80 -140 {}
T {zq} -75 -145 0 0 0.12 0.12 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=zmid dir=in}
L 4 -100 -100 -80 -100 {}
T {zmid} -75 -105 0 0 0.12 0.12 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=tap1 dir=in}
L 4 -100 -60 -80 -60 {}
T {tap1} -75 -65 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=lvl1 dir=in}
L 4 -100 -20 -80 -20 {}
T {lvl1} -75 -25 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=tap2 dir=in}
L 4 -100 20 -80 20 {}
T {tap2} -75 15 0 0 0.12 0.12 {}
B 5 -102.5 57.5 -97.5 62.5 {name=lvl2 dir=in}
L 4 -100 60 -80 60 {}
T {lvl2} -75 55 0 0 0.12 0.12 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cal_sel[1:0] dir=in}
L 4 -100 100 -80 100 {}
T {cal_sel[1:0]} -75 95 0 0 0.12 0.12 {}
B 5 -102.5 137.5 -97.5 142.5 {name=cal_swap dir=in}
L 4 -100 140 -80 140 {}
T {cal_swap} -75 135 0 0 0.12 0.12 {}
B 5 -102.5 177.5 -97.5 182.5 {name=clk dir=in}
L 4 -100 180 -80 180 {}
T {clk} -75 175 0 0 0.12 0.12 {}
B 5 97.5 -182.5 102.5 -177.5 {name=cal_out dir=out}
L 4 100 -180 80 -180 {}
T {cal_out} 75 -185 0 1 0.12 0.12 {}
B 5 97.5 -142.5 102.5 -137.5 {name=vdd dir=inout}
L 4 100 -140 80 -140 {}
T {vdd} 75 -145 0 1 0.12 0.12 {}
B 5 97.5 -102.5 102.5 -97.5 {name=vss dir=inout}
L 4 100 -100 80 -100 {}
T {vss} 75 -105 0 1 0.12 0.12 {}
T {@symname} 0 180 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 200 0 0 0.2 0.2 {hcenter=true}
