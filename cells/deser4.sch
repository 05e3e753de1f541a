v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser4.sch    1:4 latch deserialiser} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -600 -280 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=clk500}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=clk250}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=q[3:0]}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=clkn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=vdd}
T {Wp = 1.0 um: slow rise, still opens s0 in time at ss and -40 C} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l12 lab=clk}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l13 lab=clkn}
C {devices/lab_pin.sym} 340 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l15 lab=vss}
T {Wn = 1.0 um: fast fall, s0 shuts early} 300 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 L=0.15 W=3.4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=clkn}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 660 30 0 1 {name=l18 lab=clkp}
C {devices/lab_pin.sym} 660 0 0 1 {name=l19 lab=vdd}
T {Wp = 3.4 um: fast rise, s0 shuts early} 620 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 0 0 0 {name=l20 lab=clkn}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l21 lab=clkp}
C {devices/lab_pin.sym} 980 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l23 lab=vss}
T {Wn = 1.68 um: drives half of the latch clocks} 940 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l24 lab=d}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l26 lab=s0_p}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l27 lab=vdd}
T {Wp = 1.68 um: settles soon after it opens at ss} 1260 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=clkp}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l29 lab=s0_p}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l30 lab=s0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l31 lab=vdd}
T {Wp = 1.68 um: clock, matched to the data PMOS} 1580 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M7 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l32 lab=clkn}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l33 lab=s0}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l34 lab=s0_n}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l35 lab=vss}
T {Wn = 0.6 um: clock, matched to the data NMOS} 1900 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M8 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l36 lab=d}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l37 lab=s0_n}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l39 lab=vss}
T {Wn = 0.6 um: settles soon after it opens at ss} 2220 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l40 lab=s0}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l42 lab=s1_p}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l43 lab=vdd}
T {Wp = 0.84 um: two gate loads} 2540 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l44 lab=clkn}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l45 lab=s1_p}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l46 lab=s1}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l47 lab=vdd}
T {Wp = 0.42 um: clock, minimum to spare the clkn load} 2860 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l48 lab=clkp}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l49 lab=s1}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l50 lab=s1_n}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l51 lab=vss}
T {Wn = 0.42 um: clock, matched to the data NMOS} 3180 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 0 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l52 lab=s0}
C {devices/lab_pin.sym} 3540 -30 0 1 {name=l53 lab=s1_n}
C {devices/lab_pin.sym} 3540 30 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 3540 0 0 1 {name=l55 lab=vss}
T {Wn = 0.42 um: two gate loads} 3500 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 180 0 0 {name=l56 lab=s1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 210 0 1 {name=l58 lab=s2_p}
C {devices/lab_pin.sym} 20 180 0 1 {name=l59 lab=vdd}
T {Wp = 0.84 um: one latch gate load} -20 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 180 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 180 0 0 {name=l60 lab=clkp}
C {devices/lab_pin.sym} 340 150 0 1 {name=l61 lab=s2_p}
C {devices/lab_pin.sym} 340 210 0 1 {name=l62 lab=s2}
C {devices/lab_pin.sym} 340 180 0 1 {name=l63 lab=vdd}
T {Wp = 0.84 um: clock, matched to the data PMOS} 300 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 180 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 180 0 0 {name=l64 lab=clkn}
C {devices/lab_pin.sym} 660 150 0 1 {name=l65 lab=s2}
C {devices/lab_pin.sym} 660 210 0 1 {name=l66 lab=s2_n}
C {devices/lab_pin.sym} 660 180 0 1 {name=l67 lab=vss}
T {Wn = 0.42 um: clock, matched to the data NMOS} 620 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 180 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 180 0 0 {name=l68 lab=s1}
C {devices/lab_pin.sym} 980 150 0 1 {name=l69 lab=s2_n}
C {devices/lab_pin.sym} 980 210 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 980 180 0 1 {name=l71 lab=vss}
T {Wn = 0.42 um: one latch gate load} 940 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 180 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 180 0 0 {name=l72 lab=s2}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l74 lab=s3_p}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l75 lab=vdd}
T {Wp = 0.84 um: two gate loads} 1260 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 180 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l76 lab=clkn}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l77 lab=s3_p}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l78 lab=s3}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l79 lab=vdd}
T {Wp = 0.42 um: clock, minimum to spare the clkn load} 1580 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 180 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l80 lab=clkp}
C {devices/lab_pin.sym} 1940 150 0 1 {name=l81 lab=s3}
C {devices/lab_pin.sym} 1940 210 0 1 {name=l82 lab=s3_n}
C {devices/lab_pin.sym} 1940 180 0 1 {name=l83 lab=vss}
T {Wn = 0.42 um: clock, matched to the data NMOS} 1900 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 180 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 180 0 0 {name=l84 lab=s2}
C {devices/lab_pin.sym} 2260 150 0 1 {name=l85 lab=s3_n}
C {devices/lab_pin.sym} 2260 210 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2260 180 0 1 {name=l87 lab=vss}
T {Wn = 0.42 um: two gate loads} 2220 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 180 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 180 0 0 {name=l88 lab=s3}
C {devices/lab_pin.sym} 2580 150 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2580 210 0 1 {name=l90 lab=s4_p}
C {devices/lab_pin.sym} 2580 180 0 1 {name=l91 lab=vdd}
T {Wp = 0.84 um: one latch gate load} 2540 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 180 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 180 0 0 {name=l92 lab=clkp}
C {devices/lab_pin.sym} 2900 150 0 1 {name=l93 lab=s4_p}
C {devices/lab_pin.sym} 2900 210 0 1 {name=l94 lab=s4}
C {devices/lab_pin.sym} 2900 180 0 1 {name=l95 lab=vdd}
T {Wp = 0.84 um: clock, matched to the data PMOS} 2860 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 180 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 180 0 0 {name=l96 lab=clkn}
C {devices/lab_pin.sym} 3220 150 0 1 {name=l97 lab=s4}
C {devices/lab_pin.sym} 3220 210 0 1 {name=l98 lab=s4_n}
C {devices/lab_pin.sym} 3220 180 0 1 {name=l99 lab=vss}
T {Wn = 0.42 um: clock, matched to the data NMOS} 3180 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 180 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 180 0 0 {name=l100 lab=s3}
C {devices/lab_pin.sym} 3540 150 0 1 {name=l101 lab=s4_n}
C {devices/lab_pin.sym} 3540 210 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 3540 180 0 1 {name=l103 lab=vss}
T {Wn = 0.42 um: one latch gate load} 3500 225 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 360 0 0 {name=l104 lab=s4}
C {devices/lab_pin.sym} 20 330 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 1 {name=l106 lab=s5_p}
C {devices/lab_pin.sym} 20 360 0 1 {name=l107 lab=vdd}
T {Wp = 0.84 um: two gate loads} -20 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 360 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 360 0 0 {name=l108 lab=clkn}
C {devices/lab_pin.sym} 340 330 0 1 {name=l109 lab=s5_p}
C {devices/lab_pin.sym} 340 390 0 1 {name=l110 lab=s5}
C {devices/lab_pin.sym} 340 360 0 1 {name=l111 lab=vdd}
T {Wp = 0.42 um: clock, minimum to spare the clkn load} 300 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 360 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 360 0 0 {name=l112 lab=clkp}
C {devices/lab_pin.sym} 660 330 0 1 {name=l113 lab=s5}
C {devices/lab_pin.sym} 660 390 0 1 {name=l114 lab=s5_n}
C {devices/lab_pin.sym} 660 360 0 1 {name=l115 lab=vss}
T {Wn = 0.42 um: clock, matched to the data NMOS} 620 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 360 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 360 0 0 {name=l116 lab=s4}
C {devices/lab_pin.sym} 980 330 0 1 {name=l117 lab=s5_n}
C {devices/lab_pin.sym} 980 390 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 980 360 0 1 {name=l119 lab=vss}
T {Wn = 0.42 um: two gate loads} 940 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 360 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 360 0 0 {name=l120 lab=s5}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l122 lab=s6_p}
C {devices/lab_pin.sym} 1300 360 0 1 {name=l123 lab=vdd}
T {Wp = 0.84 um: one latch gate load} 1260 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l124 lab=clkp}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l125 lab=s6_p}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l126 lab=s6}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l127 lab=vdd}
T {Wp = 0.84 um: clock, matched to the data PMOS} 1580 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 360 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 360 0 0 {name=l128 lab=clkn}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l129 lab=s6}
C {devices/lab_pin.sym} 1940 390 0 1 {name=l130 lab=s6_n}
C {devices/lab_pin.sym} 1940 360 0 1 {name=l131 lab=vss}
T {Wn = 0.42 um: clock, matched to the data NMOS} 1900 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 360 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 360 0 0 {name=l132 lab=s5}
C {devices/lab_pin.sym} 2260 330 0 1 {name=l133 lab=s6_n}
C {devices/lab_pin.sym} 2260 390 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 2260 360 0 1 {name=l135 lab=vss}
T {Wn = 0.42 um: one latch gate load} 2220 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 360 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 360 0 0 {name=l136 lab=s6}
C {devices/lab_pin.sym} 2580 330 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2580 390 0 1 {name=l138 lab=s7_p}
C {devices/lab_pin.sym} 2580 360 0 1 {name=l139 lab=vdd}
T {Wp = 0.84 um: one load latch} 2540 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 360 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 360 0 0 {name=l140 lab=clkn}
C {devices/lab_pin.sym} 2900 330 0 1 {name=l141 lab=s7_p}
C {devices/lab_pin.sym} 2900 390 0 1 {name=l142 lab=s7}
C {devices/lab_pin.sym} 2900 360 0 1 {name=l143 lab=vdd}
T {Wp = 0.42 um: clock, minimum to spare the clkn load} 2860 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 360 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l144 lab=clkp}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l145 lab=s7}
C {devices/lab_pin.sym} 3220 390 0 1 {name=l146 lab=s7_n}
C {devices/lab_pin.sym} 3220 360 0 1 {name=l147 lab=vss}
T {Wn = 0.42 um: clock, matched to the data NMOS} 3180 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 360 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 360 0 0 {name=l148 lab=s6}
C {devices/lab_pin.sym} 3540 330 0 1 {name=l149 lab=s7_n}
C {devices/lab_pin.sym} 3540 390 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 3540 360 0 1 {name=l151 lab=vss}
T {Wn = 0.42 um: one load latch} 3500 405 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=M37 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 540 0 0 {name=l152 lab=clk500}
C {devices/lab_pin.sym} 20 510 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 20 570 0 1 {name=l154 lab=en_p}
C {devices/lab_pin.sym} 20 540 0 1 {name=l155 lab=vdd}
T {Wp = 2.0 um: pull-up settles before the close at ss} -20 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 540 0 0 {name=M38 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 540 0 0 {name=l156 lab=clk250}
C {devices/lab_pin.sym} 340 510 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 340 570 0 1 {name=l158 lab=en_p}
C {devices/lab_pin.sym} 340 540 0 1 {name=l159 lab=vdd}
T {Wp = 2.0 um: pull-up settles before the close at ss} 300 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 540 0 0 {name=M39 L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 540 0 0 {name=l160 lab=clkn}
C {devices/lab_pin.sym} 660 510 0 1 {name=l161 lab=en_p}
C {devices/lab_pin.sym} 660 570 0 1 {name=l162 lab=en_b}
C {devices/lab_pin.sym} 660 540 0 1 {name=l163 lab=vdd}
T {Wp = 3.0 um: clock, in series with the pull-up; at 1.5 um en_b reached only 1.15 V at ss, -40 C before clkn shut it} 620 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 540 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 540 0 0 {name=l164 lab=clkp}
C {devices/lab_pin.sym} 980 510 0 1 {name=l165 lab=en_b}
C {devices/lab_pin.sym} 980 570 0 1 {name=l166 lab=en_n1}
C {devices/lab_pin.sym} 980 540 0 1 {name=l167 lab=vss}
T {Wn = 0.84 um: three-high stack with clock on top} 940 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 540 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l168 lab=clk500}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l169 lab=en_n1}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l170 lab=en_n2}
C {devices/lab_pin.sym} 1300 540 0 1 {name=l171 lab=vss}
T {Wn = 0.84 um: three-high stack} 1260 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 540 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l172 lab=clk250}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l173 lab=en_n2}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1620 540 0 1 {name=l175 lab=vss}
T {Wn = 0.84 um: three-high stack} 1580 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 540 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 540 0 0 {name=l176 lab=en_b}
C {devices/lab_pin.sym} 1940 510 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l178 lab=en}
C {devices/lab_pin.sym} 1940 540 0 1 {name=l179 lab=vdd}
T {Wp = 0.84 um: drives four enable gates, light en_b load} 1900 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 540 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 540 0 0 {name=l180 lab=en_b}
C {devices/lab_pin.sym} 2260 510 0 1 {name=l181 lab=en}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2260 540 0 1 {name=l183 lab=vss}
T {Wn = 0.84 um: low trip, so en falls 130 ps before the next slot opens at ss, -40 C} 2220 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 540 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 540 0 0 {name=l184 lab=s7}
C {devices/lab_pin.sym} 2580 510 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2580 570 0 1 {name=l186 lab=w0_p1}
C {devices/lab_pin.sym} 2580 540 0 1 {name=l187 lab=vdd}
T {Wp = 0.84 um: data, light load on the tap} 2540 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 540 0 0 {name=M46 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 540 0 0 {name=l188 lab=clkp}
C {devices/lab_pin.sym} 2900 510 0 1 {name=l189 lab=w0_p1}
C {devices/lab_pin.sym} 2900 570 0 1 {name=l190 lab=w0_p2}
C {devices/lab_pin.sym} 2900 540 0 1 {name=l191 lab=vdd}
T {Wp = 1.0 um: clock, three-high stack settles in the window} 2860 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 540 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 540 0 0 {name=l192 lab=en_b}
C {devices/lab_pin.sym} 3220 510 0 1 {name=l193 lab=w0_p2}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l194 lab=w0_x}
C {devices/lab_pin.sym} 3220 540 0 1 {name=l195 lab=vdd}
T {Wp = 0.84 um: word enable, light en_b load} 3180 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 540 0 0 {name=M48 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 540 0 0 {name=l196 lab=en}
C {devices/lab_pin.sym} 3540 510 0 1 {name=l197 lab=w0_x}
C {devices/lab_pin.sym} 3540 570 0 1 {name=l198 lab=w0_n2}
C {devices/lab_pin.sym} 3540 540 0 1 {name=l199 lab=vss}
T {Wn = 0.6 um: word enable, three-high stack settles in the window} 3500 585 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l200 lab=clkn}
C {devices/lab_pin.sym} 20 690 0 1 {name=l201 lab=w0_n2}
C {devices/lab_pin.sym} 20 750 0 1 {name=l202 lab=w0_n1}
C {devices/lab_pin.sym} 20 720 0 1 {name=l203 lab=vss}
T {Wn = 0.42 um: clock, minimum to spare the clkn load} -20 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 720 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 720 0 0 {name=l204 lab=s7}
C {devices/lab_pin.sym} 340 690 0 1 {name=l205 lab=w0_n1}
C {devices/lab_pin.sym} 340 750 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 340 720 0 1 {name=l207 lab=vss}
T {Wn = 0.42 um: data, light load on the tap} 300 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 720 0 0 {name=M51 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l208 lab=w0_x}
C {devices/lab_pin.sym} 660 690 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 660 750 0 1 {name=l210 lab=q[0]}
C {devices/lab_pin.sym} 660 720 0 1 {name=l211 lab=vdd}
T {Wp = 1.68 um: drives the 10 fF RTL input and wire} 620 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 720 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 720 0 0 {name=l212 lab=w0_x}
C {devices/lab_pin.sym} 980 690 0 1 {name=l213 lab=q[0]}
C {devices/lab_pin.sym} 980 750 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 980 720 0 1 {name=l215 lab=vss}
T {Wn = 0.84 um: drives the 10 fF RTL input and wire} 940 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 720 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l216 lab=s5}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l218 lab=w1_p1}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l219 lab=vdd}
T {Wp = 0.84 um: data, light load on the tap} 1260 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=M54 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l220 lab=clkp}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l221 lab=w1_p1}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l222 lab=w1_p2}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l223 lab=vdd}
T {Wp = 1.0 um: clock, three-high stack settles in the window} 1580 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 720 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l224 lab=en_b}
C {devices/lab_pin.sym} 1940 690 0 1 {name=l225 lab=w1_p2}
C {devices/lab_pin.sym} 1940 750 0 1 {name=l226 lab=w1_x}
C {devices/lab_pin.sym} 1940 720 0 1 {name=l227 lab=vdd}
T {Wp = 0.84 um: word enable, light en_b load} 1900 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 720 0 0 {name=M56 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l228 lab=en}
C {devices/lab_pin.sym} 2260 690 0 1 {name=l229 lab=w1_x}
C {devices/lab_pin.sym} 2260 750 0 1 {name=l230 lab=w1_n2}
C {devices/lab_pin.sym} 2260 720 0 1 {name=l231 lab=vss}
T {Wn = 0.6 um: word enable, three-high stack settles in the window} 2220 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 720 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 720 0 0 {name=l232 lab=clkn}
C {devices/lab_pin.sym} 2580 690 0 1 {name=l233 lab=w1_n2}
C {devices/lab_pin.sym} 2580 750 0 1 {name=l234 lab=w1_n1}
C {devices/lab_pin.sym} 2580 720 0 1 {name=l235 lab=vss}
T {Wn = 0.42 um: clock, minimum to spare the clkn load} 2540 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 720 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 720 0 0 {name=l236 lab=s5}
C {devices/lab_pin.sym} 2900 690 0 1 {name=l237 lab=w1_n1}
C {devices/lab_pin.sym} 2900 750 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2900 720 0 1 {name=l239 lab=vss}
T {Wn = 0.42 um: data, light load on the tap} 2860 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 720 0 0 {name=M59 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 720 0 0 {name=l240 lab=w1_x}
C {devices/lab_pin.sym} 3220 690 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 3220 750 0 1 {name=l242 lab=q[1]}
C {devices/lab_pin.sym} 3220 720 0 1 {name=l243 lab=vdd}
T {Wp = 1.68 um: drives the 10 fF RTL input and wire} 3180 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 720 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 720 0 0 {name=l244 lab=w1_x}
C {devices/lab_pin.sym} 3540 690 0 1 {name=l245 lab=q[1]}
C {devices/lab_pin.sym} 3540 750 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 3540 720 0 1 {name=l247 lab=vss}
T {Wn = 0.84 um: drives the 10 fF RTL input and wire} 3500 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l248 lab=s3}
C {devices/lab_pin.sym} 20 870 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l250 lab=w2_p1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l251 lab=vdd}
T {Wp = 0.84 um: data, light load on the tap} -20 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 900 0 0 {name=M62 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 900 0 0 {name=l252 lab=clkp}
C {devices/lab_pin.sym} 340 870 0 1 {name=l253 lab=w2_p1}
C {devices/lab_pin.sym} 340 930 0 1 {name=l254 lab=w2_p2}
C {devices/lab_pin.sym} 340 900 0 1 {name=l255 lab=vdd}
T {Wp = 1.0 um: clock, three-high stack settles in the window} 300 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 900 0 0 {name=M63 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 900 0 0 {name=l256 lab=en_b}
C {devices/lab_pin.sym} 660 870 0 1 {name=l257 lab=w2_p2}
C {devices/lab_pin.sym} 660 930 0 1 {name=l258 lab=w2_x}
C {devices/lab_pin.sym} 660 900 0 1 {name=l259 lab=vdd}
T {Wp = 0.84 um: word enable, light en_b load} 620 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=M64 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 900 0 0 {name=l260 lab=en}
C {devices/lab_pin.sym} 980 870 0 1 {name=l261 lab=w2_x}
C {devices/lab_pin.sym} 980 930 0 1 {name=l262 lab=w2_n2}
C {devices/lab_pin.sym} 980 900 0 1 {name=l263 lab=vss}
T {Wn = 0.6 um: word enable, three-high stack settles in the window} 940 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l264 lab=clkn}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l265 lab=w2_n2}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l266 lab=w2_n1}
C {devices/lab_pin.sym} 1300 900 0 1 {name=l267 lab=vss}
T {Wn = 0.42 um: clock, minimum to spare the clkn load} 1260 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l268 lab=s3}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l269 lab=w2_n1}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l270 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l271 lab=vss}
T {Wn = 0.42 um: data, light load on the tap} 1580 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 900 0 0 {name=M67 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l272 lab=w2_x}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1940 930 0 1 {name=l274 lab=q[2]}
C {devices/lab_pin.sym} 1940 900 0 1 {name=l275 lab=vdd}
T {Wp = 1.68 um: drives the 10 fF RTL input and wire} 1900 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 900 0 0 {name=M68 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l276 lab=w2_x}
C {devices/lab_pin.sym} 2260 870 0 1 {name=l277 lab=q[2]}
C {devices/lab_pin.sym} 2260 930 0 1 {name=l278 lab=vss}
C {devices/lab_pin.sym} 2260 900 0 1 {name=l279 lab=vss}
T {Wn = 0.84 um: drives the 10 fF RTL input and wire} 2220 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 900 0 0 {name=M69 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 900 0 0 {name=l280 lab=s1}
C {devices/lab_pin.sym} 2580 870 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 2580 930 0 1 {name=l282 lab=w3_p1}
C {devices/lab_pin.sym} 2580 900 0 1 {name=l283 lab=vdd}
T {Wp = 0.84 um: data, light load on the tap} 2540 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 900 0 0 {name=M70 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 900 0 0 {name=l284 lab=clkp}
C {devices/lab_pin.sym} 2900 870 0 1 {name=l285 lab=w3_p1}
C {devices/lab_pin.sym} 2900 930 0 1 {name=l286 lab=w3_p2}
C {devices/lab_pin.sym} 2900 900 0 1 {name=l287 lab=vdd}
T {Wp = 1.0 um: clock, three-high stack settles in the window} 2860 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l288 lab=en_b}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l289 lab=w3_p2}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l290 lab=w3_x}
C {devices/lab_pin.sym} 3220 900 0 1 {name=l291 lab=vdd}
T {Wp = 0.84 um: word enable, light en_b load} 3180 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 900 0 0 {name=M72 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 900 0 0 {name=l292 lab=en}
C {devices/lab_pin.sym} 3540 870 0 1 {name=l293 lab=w3_x}
C {devices/lab_pin.sym} 3540 930 0 1 {name=l294 lab=w3_n2}
C {devices/lab_pin.sym} 3540 900 0 1 {name=l295 lab=vss}
T {Wn = 0.6 um: word enable, three-high stack settles in the window} 3500 945 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l296 lab=clkn}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l297 lab=w3_n2}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l298 lab=w3_n1}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l299 lab=vss}
T {Wn = 0.42 um: clock, minimum to spare the clkn load} -20 1125 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1080 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1080 0 0 {name=l300 lab=s1}
C {devices/lab_pin.sym} 340 1050 0 1 {name=l301 lab=w3_n1}
C {devices/lab_pin.sym} 340 1110 0 1 {name=l302 lab=vss}
C {devices/lab_pin.sym} 340 1080 0 1 {name=l303 lab=vss}
T {Wn = 0.42 um: data, light load on the tap} 300 1125 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1080 0 0 {name=M75 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l304 lab=w3_x}
C {devices/lab_pin.sym} 660 1050 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 660 1110 0 1 {name=l306 lab=q[3]}
C {devices/lab_pin.sym} 660 1080 0 1 {name=l307 lab=vdd}
T {Wp = 1.68 um: drives the 10 fF RTL input and wire} 620 1125 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1080 0 0 {name=M76 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1080 0 0 {name=l308 lab=w3_x}
C {devices/lab_pin.sym} 980 1050 0 1 {name=l309 lab=q[3]}
C {devices/lab_pin.sym} 980 1110 0 1 {name=l310 lab=vss}
C {devices/lab_pin.sym} 980 1080 0 1 {name=l311 lab=vss}
T {Wn = 0.84 um: drives the 10 fF RTL input and wire} 940 1125 0 0 0.12 0.12 {}
