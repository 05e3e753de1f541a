v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ck_split.sch    Complementary slicer clocks from one input} -400 -600 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=clkb}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=true1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W = 3 um: true path, first inversion, its delay is matched by the pass gate} 60 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 0 1 {name=l5 lab=true1}
C {devices/lab_pin.sym} 630 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 670 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 670 0 0 1 {name=l8 lab=vss}
T {W = 1 um: true path, first inversion, its delay is matched by the pass gate} 710 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l10 lab=true1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l11 lab=true2}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l12 lab=vdd}
T {W = 3 um: true path, copy of the first inverter of the complement path} 1360 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -30 0 1 {name=l13 lab=true2}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l14 lab=true1}
C {devices/lab_pin.sym} 1970 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1970 0 0 1 {name=l16 lab=vss}
T {W = 1 um: true path, copy of the first inverter of the complement path} 2010 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 L=0.15 W=9.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=true2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=true3}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {W = 9.5 um: true path predriver, fanout 3 into the spine driver} 60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 300 0 0 {name=M6 L=0.15 W=3.2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 270 0 1 {name=l21 lab=true3}
C {devices/lab_pin.sym} 630 300 0 0 {name=l22 lab=true2}
C {devices/lab_pin.sym} 670 330 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 670 300 0 1 {name=l24 lab=vss}
T {W = 3.2 um: true path predriver, fanout 3 into the spine driver} 710 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M7 L=0.15 W=27 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l26 lab=true3}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l27 lab=clk}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l28 lab=vdd}
T {W = 27 um: drives 44 fF of gate, 30 fF of stub and the 40 fF spine} 1360 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 300 0 0 {name=M8 L=0.15 W=9.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 270 0 1 {name=l29 lab=clk}
C {devices/lab_pin.sym} 1930 300 0 0 {name=l30 lab=true3}
C {devices/lab_pin.sym} 1970 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1970 300 0 1 {name=l32 lab=vss}
T {W = 9.5 um: sets fall against rise, centres the far-slicer skew between ss and ff} 2010 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=0.15 W=0.7 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=comp0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=in}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {W = 0.7 um: always-on pass gate, sized for one inverter delay} 60 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 600 0 0 {name=M10 L=0.15 W=2.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 570 0 1 {name=l37 lab=in}
C {devices/lab_pin.sym} 630 600 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 670 630 0 1 {name=l39 lab=comp0}
C {devices/lab_pin.sym} 670 600 0 1 {name=l40 lab=vdd}
T {W = 2.3 um: PMOS of the pass gate, balances rise against fall} 710 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l42 lab=comp0}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l43 lab=comp1}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l44 lab=vdd}
T {W = 3 um: complement path, first inversion} 1360 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 600 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 570 0 1 {name=l45 lab=comp1}
C {devices/lab_pin.sym} 1930 600 0 0 {name=l46 lab=comp0}
C {devices/lab_pin.sym} 1970 630 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1970 600 0 1 {name=l48 lab=vss}
T {W = 1 um: complement path, first inversion} 2010 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M13 L=0.15 W=9.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 lab=comp1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 lab=comp2}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 lab=vdd}
T {W = 9.5 um: complement path predriver, fanout 3 into the spine driver} 60 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 900 0 0 {name=M14 L=0.15 W=3.2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 870 0 1 {name=l53 lab=comp2}
C {devices/lab_pin.sym} 630 900 0 0 {name=l54 lab=comp1}
C {devices/lab_pin.sym} 670 930 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 670 900 0 1 {name=l56 lab=vss}
T {W = 3.2 um: complement path predriver, fanout 3 into the spine driver} 710 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=M15 L=0.15 W=27 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l58 lab=comp2}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l59 lab=clkb}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l60 lab=vdd}
T {W = 27 um: drives 44 fF of gate, 30 fF of stub and the 40 fF spine} 1360 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 900 0 0 {name=M16 L=0.15 W=9.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 870 0 1 {name=l61 lab=clkb}
C {devices/lab_pin.sym} 1930 900 0 0 {name=l62 lab=comp2}
C {devices/lab_pin.sym} 1970 930 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1970 900 0 1 {name=l64 lab=vss}
T {W = 9.5 um: sets fall against rise, centres the far-slicer skew between ss and ff} 2010 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M17 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=true2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 lab=comp1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
T {W = 1.26 um: weak cross-coupling that pulls the two crossings together} 60 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 1200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 1170 0 1 {name=l69 lab=comp1}
C {devices/lab_pin.sym} 630 1200 0 0 {name=l70 lab=true2}
C {devices/lab_pin.sym} 670 1230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 670 1200 0 1 {name=l72 lab=vss}
T {W = 0.42 um: weak cross-coupling that pulls the two crossings together} 710 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l74 lab=comp1}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l75 lab=true2}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l76 lab=vdd}
T {W = 1.26 um: weak cross-coupling, other direction} 1360 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 1200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 1170 0 1 {name=l77 lab=true2}
C {devices/lab_pin.sym} 1930 1200 0 0 {name=l78 lab=comp1}
C {devices/lab_pin.sym} 1970 1230 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1970 1200 0 1 {name=l80 lab=vss}
T {W = 0.42 um: weak cross-coupling, other direction} 2010 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M21 L=0.15 W=11.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l82 lab=true3}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l83 lab=comp2}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l84 lab=vdd}
T {W = 11.5 um: cross-coupling 1.2 times the predriver, holds the skew at ss and ff} 60 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 1500 0 0 {name=M22 L=0.15 W=3.8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 1470 0 1 {name=l85 lab=comp2}
C {devices/lab_pin.sym} 630 1500 0 0 {name=l86 lab=true3}
C {devices/lab_pin.sym} 670 1530 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 670 1500 0 1 {name=l88 lab=vss}
T {W = 3.8 um: cross-coupling 1.2 times the predriver, holds the skew at ss and ff} 710 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1500 0 0 {name=M23 L=0.15 W=11.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l90 lab=comp2}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l91 lab=true3}
C {devices/lab_pin.sym} 1320 1500 0 1 {name=l92 lab=vdd}
T {W = 11.5 um: cross-coupling at the predrivers, other direction} 1360 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 1500 0 0 {name=M24 L=0.15 W=3.8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 1470 0 1 {name=l93 lab=true3}
C {devices/lab_pin.sym} 1930 1500 0 0 {name=l94 lab=comp2}
C {devices/lab_pin.sym} 1970 1530 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1970 1500 0 1 {name=l96 lab=vss}
T {W = 3.8 um: cross-coupling at the predrivers, other direction} 2010 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l97 lab=clk}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l98 lab=vss}
T {Cw1 = 30 fF: wire estimate, run to the spine and the slicer stubs} 40 1790 0 0 0.15 0.15 {}
C {devices/capa.sym} 650 1800 0 0 {name=Cw2 m=1 value=30f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 650 1770 0 1 {name=l99 lab=clkb}
C {devices/lab_pin.sym} 650 1830 0 1 {name=l100 lab=vss}
T {Cw2 = 30 fF: wire estimate, run to the spine and the slicer stubs} 690 1790 0 0 0.15 0.15 {}
