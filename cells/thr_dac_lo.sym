v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {thr_dac_lo.sym    Threshold DAC, window at vdd / 3} -60 -120 0 0 0.2 0.2 {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=code[5:0] dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=vth dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 4 -80 -40 -60 -40 {}
T {code[5:0]} -55 -45 0 0 0.12 0.12 {}
L 4 -80 -20 -60 -20 {}
T {en} -55 -25 0 0 0.12 0.12 {}
L 4 80 -40 60 -40 {}
T {vth} 55 -45 0 1 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {vdd} -55 15 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
T {vss} -55 35 0 0 0.12 0.12 {}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 20 0 0 0.2 0.2 {hcenter=true}
