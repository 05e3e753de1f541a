v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ck_rx.sch    AC-coupled self-biased clock receiver} -400 -600 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=x}
T {14 x 14 um, about 0.4 pF: coupling ratio near 0.8 against the receiver's gate, tau = Rf Cc near 3.3 ns} 40 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 650 0 0 0 {name=R2 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l3 lab=x}
C {devices/lab_pin.sym} 650 30 0 1 {name=l4 lab=feedback}
C {devices/lab_pin.sym} 630 0 0 0 {name=l5 lab=vss}
T {L = 24 um, about 8.2 kohm: holds x at the replica's trip point, tau with Cc 4.4 ns at ss} 690 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M1 L=0.15 W=32 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l6 lab=bias}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l8 lab=feedback}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l9 lab=vss}
T {W = 32 um, LVT: opens Rf in idle so the replica cannot feed the pad. On the bias side it sees only the ripple, and wide and LVT it stays well on at the 0.78 V bias of ss at -40 C} 1360 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l14 lab=in}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 lab=enb}
C {devices/lab_pin.sym} 20 330 0 1 {name=l16 lab=x}
C {devices/lab_pin.sym} 20 300 0 1 {name=l17 lab=vss}
T {W = 0.42 um: preset switch, has the whole idle time to equalise Cc} 60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 270 0 1 {name=l18 lab=x}
C {devices/lab_pin.sym} 630 300 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 670 330 0 1 {name=l20 lab=in}
C {devices/lab_pin.sym} 670 300 0 1 {name=l21 lab=vdd}
T {W = 0.42 um: preset switch, PMOS half of the pair} 710 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M5 L=0.15 W=76 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l23 lab=enb}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l24 lab=head}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l25 lab=vdd}
T {W = 76 um: idle header, twice the receiver PMOS so it barely moves the trip point} 1360 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 300 0 0 {name=M6 L=0.15 W=38 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 270 0 1 {name=l26 lab=head}
C {devices/lab_pin.sym} 1930 300 0 0 {name=l27 lab=x}
C {devices/lab_pin.sym} 1970 330 0 1 {name=l28 lab=y}
C {devices/lab_pin.sym} 1970 300 0 1 {name=l29 lab=vdd}
T {W = 38 um: receiver PMOS, strong against the load on y so y's edges stay short at ss and the crossing of x sets the duty} 2010 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l30 lab=y}
C {devices/lab_pin.sym} -20 600 0 0 {name=l31 lab=x}
C {devices/lab_pin.sym} 20 630 0 1 {name=l32 lab=foot}
C {devices/lab_pin.sym} 20 600 0 1 {name=l33 lab=vss}
T {W = 8 um: receiver NMOS, P to N 4.75} 60 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 600 0 0 {name=M8 L=0.15 W=16 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 570 0 1 {name=l34 lab=foot}
C {devices/lab_pin.sym} 630 600 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 670 630 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 670 600 0 1 {name=l37 lab=vss}
T {W = 16 um: idle footer, twice the receiver NMOS} 710 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l39 lab=en}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l40 lab=y}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l41 lab=vdd}
T {W = 0.42 um: holds y high in idle so the chain draws no current} 1360 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 600 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 570 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1930 600 0 0 {name=l43 lab=en}
C {devices/lab_pin.sym} 1970 630 0 1 {name=l44 lab=enb}
C {devices/lab_pin.sym} 1970 600 0 1 {name=l45 lab=vdd}
T {W = 1 um: enable inverter, static load only} 2010 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l46 lab=enb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l47 lab=en}
C {devices/lab_pin.sym} 20 930 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l49 lab=vss}
T {W = 0.42 um: enable inverter, static load only} 60 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 900 0 0 {name=M12 L=0.35 W=3.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 670 870 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 630 900 0 0 {name=l51 lab=y}
C {devices/lab_pin.sym} 670 930 0 1 {name=l52 lab=y2}
C {devices/lab_pin.sym} 670 900 0 1 {name=l53 lab=vdd}
T {W = 3.5 um, L = 0.35 um, LVT: first gain stage after y. The LVT PMOS keeps its trip near y's midpoint at -40 C, where a standard PMOS lowers it by 0.1 V} 710 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=M13 L=0.15 W=1.1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l54 lab=y2}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l55 lab=y}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l57 lab=vss}
T {W = 1.1 um: first gain stage after y, sets its trip against the LVT PMOS} 1360 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 900 0 0 {name=M14 L=0.15 W=7.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 870 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1930 900 0 0 {name=l59 lab=y2}
C {devices/lab_pin.sym} 1970 930 0 1 {name=l60 lab=y3}
C {devices/lab_pin.sym} 1970 900 0 1 {name=l61 lab=vdd}
T {W = 7.0 um: fanout 2, P to N ratio 3.5 for equal rise and fall} 2010 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l62 lab=y3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l63 lab=y2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l65 lab=vss}
T {W = 2 um: fanout 2} 60 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 1200 0 0 {name=M16 L=0.15 W=14.0 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 1170 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 630 1200 0 0 {name=l67 lab=y3}
C {devices/lab_pin.sym} 670 1230 0 1 {name=l68 lab=out}
C {devices/lab_pin.sym} 670 1200 0 1 {name=l69 lab=vdd}
T {W = 14.0 um: drives the delay line input and its wire, P to N ratio 3.5 for equal rise and fall} 710 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=M17 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l70 lab=out}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l71 lab=y3}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l73 lab=vss}
T {W = 4 um: drives the delay line input and its wire} 1360 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 1500 0 0 {name=M18 L=0.15 W=23 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 1470 0 1 {name=l74 lab=head}
C {devices/lab_pin.sym} 630 1500 0 0 {name=l75 lab=bias}
C {devices/lab_pin.sym} 670 1530 0 1 {name=l76 lab=bias}
C {devices/lab_pin.sym} 670 1500 0 1 {name=l77 lab=vdd}
T {W = 23 um: replica PMOS, P to N 5.75 against the receiver's 4.75 puts x a little above the receiver's static trip point, where the chain's rise and fall balance} 710 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1500 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l78 lab=bias}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l79 lab=bias}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l80 lab=foot}
C {devices/lab_pin.sym} 1320 1500 0 1 {name=l81 lab=vss}
T {W = 4 um: replica NMOS, half the receiver's width, on the same header and footer so the replica's trip point follows the receiver's over corners and is off in idle} 1360 1490 0 0 0.15 0.15 {}
