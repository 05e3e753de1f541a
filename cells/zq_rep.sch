v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_rep.sch    Impedance replica of one segment} -400 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -900 0 0 {name=p1 lab=zpu[4:0]}
C {devices/ipin.sym} -200 -870 0 0 {name=p2 lab=zpd[4:0]}
C {devices/ipin.sym} -200 -840 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -200 -810 0 0 {name=p4 lab=zq}
C {devices/opin.sym} -200 -780 0 0 {name=p5 lab=zmid}
C {devices/opin.sym} -200 -750 0 0 {name=p6 lab=half}
C {devices/iopin.sym} -200 -720 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -690 0 0 {name=p8 lab=vss}
T {Each leg is a copy of a drv_out segment leg: the same switch, the same poly, one copy each.} -200 -360 0 0 0.2 0.2 {}
T {zq: pull-up copy and a half-weight leg into the external 150 ohm resistor to vss.} -200 -320 0 0 0.2 0.2 {}
T {zmid: a second pull-up copy over the pull-down copy and its half-weight leg.} -200 -280 0 0 0.2 0.2 {}
T {The half-weight legs put the comparator's trip between two codes, so the first code that} -200 -240 0 0 0.2 0.2 {}
T {reads lower is the code nearest the target. The second pull-up copy has none, since it} -200 -200 0 0 0.2 0.2 {}
T {stands for the calibrated pull-up. Gates sit at the rails, as the pre-driver holds them.} -200 -160 0 0 0.2 0.2 {}
T {The replica works at DC only, so its poly carries no capacitance estimate.} -200 -120 0 0 0.2 0.2 {}
T {Gates} -200 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 280 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 20 250 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 310 0 1 {name=l3 lab=en_n}
C {devices/lab_pin.sym} 20 280 0 1 {name=l4 lab=vdd}
T {static enable, minimum size} 40 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 280 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 280 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 520 250 0 1 {name=l6 lab=en_n}
C {devices/lab_pin.sym} 520 310 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 280 0 1 {name=l8 lab=vss}
T {static enable, minimum size} 540 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 280 0 0 {name=MPPG0_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 280 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l11 lab=pgc0}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l12 lab=vdd}
T {static gate of the bit 0 pull-up legs} 1040 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 280 0 0 {name=MPPG0_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l13 lab=zpu[0]}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l15 lab=pgc0}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l16 lab=vdd}
T {static gate of the bit 0 pull-up legs} 1540 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=MNPG0_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 280 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l18 lab=pgc0}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l19 lab=pg0_s}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l20 lab=vss}
T {static gate of the bit 0 pull-up legs, stacked} 2040 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 280 0 0 {name=MNPG0_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 280 0 0 {name=l21 lab=zpu[0]}
C {devices/lab_pin.sym} 2520 250 0 1 {name=l22 lab=pg0_s}
C {devices/lab_pin.sym} 2520 310 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2520 280 0 1 {name=l24 lab=vss}
T {static gate of the bit 0 pull-up legs, stacked} 2540 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 280 0 0 {name=MPPG1_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 280 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 3020 310 0 1 {name=l27 lab=pgc1}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l28 lab=vdd}
T {static gate of the bit 1 pull-up legs} 3040 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 280 0 0 {name=MPPG1_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 280 0 0 {name=l29 lab=zpu[1]}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 3520 310 0 1 {name=l31 lab=pgc1}
C {devices/lab_pin.sym} 3520 280 0 1 {name=l32 lab=vdd}
T {static gate of the bit 1 pull-up legs} 3540 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 280 0 0 {name=MNPG1_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 280 0 0 {name=l33 lab=en}
C {devices/lab_pin.sym} 4020 250 0 1 {name=l34 lab=pgc1}
C {devices/lab_pin.sym} 4020 310 0 1 {name=l35 lab=pg1_s}
C {devices/lab_pin.sym} 4020 280 0 1 {name=l36 lab=vss}
T {static gate of the bit 1 pull-up legs, stacked} 4040 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 280 0 0 {name=MNPG1_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 280 0 0 {name=l37 lab=zpu[1]}
C {devices/lab_pin.sym} 4520 250 0 1 {name=l38 lab=pg1_s}
C {devices/lab_pin.sym} 4520 310 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 4520 280 0 1 {name=l40 lab=vss}
T {static gate of the bit 1 pull-up legs, stacked} 4540 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 280 0 0 {name=MPPG2_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4980 280 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 5020 250 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 5020 310 0 1 {name=l43 lab=pgc2}
C {devices/lab_pin.sym} 5020 280 0 1 {name=l44 lab=vdd}
T {static gate of the bit 2 pull-up legs} 5040 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 280 0 0 {name=MPPG2_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5480 280 0 0 {name=l45 lab=zpu[2]}
C {devices/lab_pin.sym} 5520 250 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 5520 310 0 1 {name=l47 lab=pgc2}
C {devices/lab_pin.sym} 5520 280 0 1 {name=l48 lab=vdd}
T {static gate of the bit 2 pull-up legs} 5540 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 280 0 0 {name=MNPG2_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 280 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 6020 250 0 1 {name=l50 lab=pgc2}
C {devices/lab_pin.sym} 6020 310 0 1 {name=l51 lab=pg2_s}
C {devices/lab_pin.sym} 6020 280 0 1 {name=l52 lab=vss}
T {static gate of the bit 2 pull-up legs, stacked} 6040 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 280 0 0 {name=MNPG2_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6480 280 0 0 {name=l53 lab=zpu[2]}
C {devices/lab_pin.sym} 6520 250 0 1 {name=l54 lab=pg2_s}
C {devices/lab_pin.sym} 6520 310 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 6520 280 0 1 {name=l56 lab=vss}
T {static gate of the bit 2 pull-up legs, stacked} 6540 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 280 0 0 {name=MPPG3_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 280 0 0 {name=l57 lab=en}
C {devices/lab_pin.sym} 7020 250 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 7020 310 0 1 {name=l59 lab=pgc3}
C {devices/lab_pin.sym} 7020 280 0 1 {name=l60 lab=vdd}
T {static gate of the bit 3 pull-up legs} 7040 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 7500 280 0 0 {name=MPPG3_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7480 280 0 0 {name=l61 lab=zpu[3]}
C {devices/lab_pin.sym} 7520 250 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 7520 310 0 1 {name=l63 lab=pgc3}
C {devices/lab_pin.sym} 7520 280 0 1 {name=l64 lab=vdd}
T {static gate of the bit 3 pull-up legs} 7540 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MNPG3_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l65 lab=en}
C {devices/lab_pin.sym} 20 550 0 1 {name=l66 lab=pgc3}
C {devices/lab_pin.sym} 20 610 0 1 {name=l67 lab=pg3_s}
C {devices/lab_pin.sym} 20 580 0 1 {name=l68 lab=vss}
T {static gate of the bit 3 pull-up legs, stacked} 40 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 580 0 0 {name=MNPG3_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 580 0 0 {name=l69 lab=zpu[3]}
C {devices/lab_pin.sym} 520 550 0 1 {name=l70 lab=pg3_s}
C {devices/lab_pin.sym} 520 610 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 520 580 0 1 {name=l72 lab=vss}
T {static gate of the bit 3 pull-up legs, stacked} 540 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 580 0 0 {name=MPPG4_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 580 0 0 {name=l73 lab=en}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l75 lab=pgc4}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l76 lab=vdd}
T {static gate of the bit 4 pull-up legs} 1040 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 580 0 0 {name=MPPG4_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l77 lab=zpu[4]}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l79 lab=pgc4}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l80 lab=vdd}
T {static gate of the bit 4 pull-up legs} 1540 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 580 0 0 {name=MNPG4_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 580 0 0 {name=l81 lab=en}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l82 lab=pgc4}
C {devices/lab_pin.sym} 2020 610 0 1 {name=l83 lab=pg4_s}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l84 lab=vss}
T {static gate of the bit 4 pull-up legs, stacked} 2040 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 580 0 0 {name=MNPG4_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 580 0 0 {name=l85 lab=zpu[4]}
C {devices/lab_pin.sym} 2520 550 0 1 {name=l86 lab=pg4_s}
C {devices/lab_pin.sym} 2520 610 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2520 580 0 1 {name=l88 lab=vss}
T {static gate of the bit 4 pull-up legs, stacked} 2540 570 0 0 0.15 0.15 {}
T {Pull-up copy into the reference resistor} -200 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 980 0 0 {name=MU1_a_w1 L=0.15 W=2.51 nf=1 mult=1 ad=0.7279 pd=5.6 as=0.7279 ps=5.6 nrd=0.1155 nrs=0.1155 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 980 0 0 {name=l89 lab=pgc0}
C {devices/lab_pin.sym} 20 950 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l91 lab=u1_a_w1}
C {devices/lab_pin.sym} 20 980 0 1 {name=l92 lab=vdd}
T {one segment; switch as in drv_out, 26 % of 6667 ohm} 40 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 500 980 0 0 {name=RU1_a_w1 W=0.45 L=40.33 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 950 0 1 {name=l93 lab=u1_a_w1}
C {devices/lab_pin.sym} 500 1010 0 1 {name=l94 lab=zq}
T {poly as in drv_out, 74 % of the leg} 540 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 980 0 0 {name=MU1_a_w2 L=0.15 W=2.51 nf=1 mult=2 ad=0.7279 pd=5.6 as=0.7279 ps=5.6 nrd=0.1155 nrs=0.1155 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 980 0 0 {name=l95 lab=pgc1}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1020 1010 0 1 {name=l97 lab=u1_a_w2}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l98 lab=vdd}
T {one segment; switch as in drv_out, 26 % of 3333 ohm} 1040 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1500 980 0 0 {name=RU1_a_w2 W=0.45 L=20.16 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 950 0 1 {name=l99 lab=u1_a_w2}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l100 lab=zq}
T {poly as in drv_out, 74 % of the leg} 1540 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 980 0 0 {name=MU1_a_w4 L=0.15 W=2.51 nf=1 mult=4 ad=0.7279 pd=5.6 as=0.7279 ps=5.6 nrd=0.1155 nrs=0.1155 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 980 0 0 {name=l101 lab=pgc2}
C {devices/lab_pin.sym} 2020 950 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2020 1010 0 1 {name=l103 lab=u1_a_w4}
C {devices/lab_pin.sym} 2020 980 0 1 {name=l104 lab=vdd}
T {one segment; switch as in drv_out, 26 % of 1667 ohm} 2040 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 2500 980 0 0 {name=RU1_a_w4 W=0.45 L=10.08 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 950 0 1 {name=l105 lab=u1_a_w4}
C {devices/lab_pin.sym} 2500 1010 0 1 {name=l106 lab=zq}
T {poly as in drv_out, 74 % of the leg} 2540 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 980 0 0 {name=MU1_a_w8 L=0.15 W=2.51 nf=1 mult=8 ad=0.7279 pd=5.6 as=0.7279 ps=5.6 nrd=0.1155 nrs=0.1155 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 980 0 0 {name=l107 lab=pgc3}
C {devices/lab_pin.sym} 3020 950 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 3020 1010 0 1 {name=l109 lab=u1_a_w8}
C {devices/lab_pin.sym} 3020 980 0 1 {name=l110 lab=vdd}
T {one segment; switch as in drv_out, 26 % of 833 ohm} 3040 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 3500 980 0 0 {name=RU1_a_w8 W=0.45 L=10.08 model=res_generic_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 3500 950 0 1 {name=l111 lab=u1_a_w8}
C {devices/lab_pin.sym} 3500 1010 0 1 {name=l112 lab=zq}
T {poly as in drv_out, 74 % of the leg} 3540 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 980 0 0 {name=MU1_a_w16 L=0.15 W=2.51 nf=1 mult=16 ad=0.7279 pd=5.6 as=0.7279 ps=5.6 nrd=0.1155 nrs=0.1155 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 980 0 0 {name=l113 lab=pgc4}
C {devices/lab_pin.sym} 4020 950 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 4020 1010 0 1 {name=l115 lab=u1_a_w16}
C {devices/lab_pin.sym} 4020 980 0 1 {name=l116 lab=vdd}
T {one segment; switch as in drv_out, 26 % of 417 ohm} 4040 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 4500 980 0 0 {name=RU1_a_w16 W=0.45 L=10.08 model=res_generic_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 4500 950 0 1 {name=l117 lab=u1_a_w16}
C {devices/lab_pin.sym} 4500 1010 0 1 {name=l118 lab=zq}
T {poly as in drv_out, 74 % of the leg} 4540 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 980 0 0 {name=MU1_a_base L=0.15 W=57.67 nf=12 mult=1 ad=8.362 pd=61.15 as=9.756 ps=71.34 nrd=0.005029 nrs=0.005029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4980 980 0 0 {name=l119 lab=en_n}
C {devices/lab_pin.sym} 5020 950 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 5020 1010 0 1 {name=l121 lab=u1_a_base}
C {devices/lab_pin.sym} 5020 980 0 1 {name=l122 lab=vdd}
T {one segment; switch as in drv_out, 27 % of 278 ohm} 5040 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 5500 980 0 0 {name=RU1_a_base W=0.45 L=9.94 model=res_generic_po spiceprefix=X mult=6}
C {devices/lab_pin.sym} 5500 950 0 1 {name=l123 lab=u1_a_base}
C {devices/lab_pin.sym} 5500 1010 0 1 {name=l124 lab=zq}
T {poly as in drv_out, 73 % of the leg} 5540 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 980 0 0 {name=MU1_a_half L=0.15 W=1.25 nf=1 mult=1 ad=0.3625 pd=3.08 as=0.3625 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 980 0 0 {name=l125 lab=en_n}
C {devices/lab_pin.sym} 6020 950 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 6020 1010 0 1 {name=l127 lab=u1_a_half}
C {devices/lab_pin.sym} 6020 980 0 1 {name=l128 lab=vdd}
T {half of the weight-1 leg; switch as in drv_out, 26 % of 13333 ohm} 6040 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 6500 980 0 0 {name=RU1_a_half W=0.45 L=80.66 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6500 950 0 1 {name=l129 lab=u1_a_half}
C {devices/lab_pin.sym} 6500 1010 0 1 {name=l130 lab=zq}
T {poly as in drv_out, 74 % of the leg} 6540 970 0 0 0.15 0.15 {}
T {Pull-up copy over the pull-down copy} -200 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1380 0 0 {name=MU2_a_w1 L=0.15 W=2.51 nf=1 mult=1 ad=0.7279 pd=5.6 as=0.7279 ps=5.6 nrd=0.1155 nrs=0.1155 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l131 lab=pgc0}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l133 lab=u2_a_w1}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l134 lab=vdd}
T {one segment; switch as in drv_out, 26 % of 6667 ohm} 40 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 500 1380 0 0 {name=RU2_a_w1 W=0.45 L=40.33 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1350 0 1 {name=l135 lab=u2_a_w1}
C {devices/lab_pin.sym} 500 1410 0 1 {name=l136 lab=zmid}
T {poly as in drv_out, 74 % of the leg} 540 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1380 0 0 {name=MU2_a_w2 L=0.15 W=2.51 nf=1 mult=2 ad=0.7279 pd=5.6 as=0.7279 ps=5.6 nrd=0.1155 nrs=0.1155 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1380 0 0 {name=l137 lab=pgc1}
C {devices/lab_pin.sym} 1020 1350 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1020 1410 0 1 {name=l139 lab=u2_a_w2}
C {devices/lab_pin.sym} 1020 1380 0 1 {name=l140 lab=vdd}
T {one segment; switch as in drv_out, 26 % of 3333 ohm} 1040 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1500 1380 0 0 {name=RU2_a_w2 W=0.45 L=20.16 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1350 0 1 {name=l141 lab=u2_a_w2}
C {devices/lab_pin.sym} 1500 1410 0 1 {name=l142 lab=zmid}
T {poly as in drv_out, 74 % of the leg} 1540 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1380 0 0 {name=MU2_a_w4 L=0.15 W=2.51 nf=1 mult=4 ad=0.7279 pd=5.6 as=0.7279 ps=5.6 nrd=0.1155 nrs=0.1155 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1380 0 0 {name=l143 lab=pgc2}
C {devices/lab_pin.sym} 2020 1350 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 2020 1410 0 1 {name=l145 lab=u2_a_w4}
C {devices/lab_pin.sym} 2020 1380 0 1 {name=l146 lab=vdd}
T {one segment; switch as in drv_out, 26 % of 1667 ohm} 2040 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 2500 1380 0 0 {name=RU2_a_w4 W=0.45 L=10.08 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1350 0 1 {name=l147 lab=u2_a_w4}
C {devices/lab_pin.sym} 2500 1410 0 1 {name=l148 lab=zmid}
T {poly as in drv_out, 74 % of the leg} 2540 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1380 0 0 {name=MU2_a_w8 L=0.15 W=2.51 nf=1 mult=8 ad=0.7279 pd=5.6 as=0.7279 ps=5.6 nrd=0.1155 nrs=0.1155 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 1380 0 0 {name=l149 lab=pgc3}
C {devices/lab_pin.sym} 3020 1350 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 3020 1410 0 1 {name=l151 lab=u2_a_w8}
C {devices/lab_pin.sym} 3020 1380 0 1 {name=l152 lab=vdd}
T {one segment; switch as in drv_out, 26 % of 833 ohm} 3040 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 3500 1380 0 0 {name=RU2_a_w8 W=0.45 L=10.08 model=res_generic_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 3500 1350 0 1 {name=l153 lab=u2_a_w8}
C {devices/lab_pin.sym} 3500 1410 0 1 {name=l154 lab=zmid}
T {poly as in drv_out, 74 % of the leg} 3540 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1380 0 0 {name=MU2_a_w16 L=0.15 W=2.51 nf=1 mult=16 ad=0.7279 pd=5.6 as=0.7279 ps=5.6 nrd=0.1155 nrs=0.1155 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 1380 0 0 {name=l155 lab=pgc4}
C {devices/lab_pin.sym} 4020 1350 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 4020 1410 0 1 {name=l157 lab=u2_a_w16}
C {devices/lab_pin.sym} 4020 1380 0 1 {name=l158 lab=vdd}
T {one segment; switch as in drv_out, 26 % of 417 ohm} 4040 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 4500 1380 0 0 {name=RU2_a_w16 W=0.45 L=10.08 model=res_generic_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 4500 1350 0 1 {name=l159 lab=u2_a_w16}
C {devices/lab_pin.sym} 4500 1410 0 1 {name=l160 lab=zmid}
T {poly as in drv_out, 74 % of the leg} 4540 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1380 0 0 {name=MU2_a_base L=0.15 W=57.67 nf=12 mult=1 ad=8.362 pd=61.15 as=9.756 ps=71.34 nrd=0.005029 nrs=0.005029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4980 1380 0 0 {name=l161 lab=en_n}
C {devices/lab_pin.sym} 5020 1350 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 5020 1410 0 1 {name=l163 lab=u2_a_base}
C {devices/lab_pin.sym} 5020 1380 0 1 {name=l164 lab=vdd}
T {one segment; switch as in drv_out, 27 % of 278 ohm} 5040 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 5500 1380 0 0 {name=RU2_a_base W=0.45 L=9.94 model=res_generic_po spiceprefix=X mult=6}
C {devices/lab_pin.sym} 5500 1350 0 1 {name=l165 lab=u2_a_base}
C {devices/lab_pin.sym} 5500 1410 0 1 {name=l166 lab=zmid}
T {poly as in drv_out, 73 % of the leg} 5540 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1380 0 0 {name=MD_a_w1 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 1380 0 0 {name=l167 lab=zpd[0]}
C {devices/lab_pin.sym} 6020 1350 0 1 {name=l168 lab=d_a_w1}
C {devices/lab_pin.sym} 6020 1410 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 6020 1380 0 1 {name=l170 lab=vss}
T {one segment; switch as in drv_out, 12 % of 6667 ohm} 6040 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 6500 1380 0 0 {name=RD_a_w1 W=0.45 L=47.96 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6500 1350 0 1 {name=l171 lab=zmid}
C {devices/lab_pin.sym} 6500 1410 0 1 {name=l172 lab=d_a_w1}
T {poly as in drv_out, 88 % of the leg} 6540 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 1380 0 0 {name=MD_a_w2 L=0.15 W=1.3 nf=1 mult=2 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 1380 0 0 {name=l173 lab=zpd[1]}
C {devices/lab_pin.sym} 7020 1350 0 1 {name=l174 lab=d_a_w2}
C {devices/lab_pin.sym} 7020 1410 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 7020 1380 0 1 {name=l176 lab=vss}
T {one segment; switch as in drv_out, 12 % of 3333 ohm} 7040 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 7500 1380 0 0 {name=RD_a_w2 W=0.45 L=23.98 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7500 1350 0 1 {name=l177 lab=zmid}
C {devices/lab_pin.sym} 7500 1410 0 1 {name=l178 lab=d_a_w2}
T {poly as in drv_out, 88 % of the leg} 7540 1370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MD_a_w4 L=0.15 W=1.3 nf=1 mult=4 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l179 lab=zpd[2]}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l180 lab=d_a_w4}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l182 lab=vss}
T {one segment; switch as in drv_out, 12 % of 1667 ohm} 40 1670 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 500 1680 0 0 {name=RD_a_w4 W=0.45 L=11.99 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1650 0 1 {name=l183 lab=zmid}
C {devices/lab_pin.sym} 500 1710 0 1 {name=l184 lab=d_a_w4}
T {poly as in drv_out, 88 % of the leg} 540 1670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1680 0 0 {name=MD_a_w8 L=0.15 W=1.3 nf=1 mult=8 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1680 0 0 {name=l185 lab=zpd[3]}
C {devices/lab_pin.sym} 1020 1650 0 1 {name=l186 lab=d_a_w8}
C {devices/lab_pin.sym} 1020 1710 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1020 1680 0 1 {name=l188 lab=vss}
T {one segment; switch as in drv_out, 12 % of 833 ohm} 1040 1670 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1500 1680 0 0 {name=RD_a_w8 W=0.45 L=11.99 model=res_generic_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1500 1650 0 1 {name=l189 lab=zmid}
C {devices/lab_pin.sym} 1500 1710 0 1 {name=l190 lab=d_a_w8}
T {poly as in drv_out, 88 % of the leg} 1540 1670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1680 0 0 {name=MD_a_w16 L=0.15 W=1.3 nf=1 mult=16 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1680 0 0 {name=l191 lab=zpd[4]}
C {devices/lab_pin.sym} 2020 1650 0 1 {name=l192 lab=d_a_w16}
C {devices/lab_pin.sym} 2020 1710 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 2020 1680 0 1 {name=l194 lab=vss}
T {one segment; switch as in drv_out, 12 % of 417 ohm} 2040 1670 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 2500 1680 0 0 {name=RD_a_w16 W=0.45 L=11.99 model=res_generic_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 2500 1650 0 1 {name=l195 lab=zmid}
C {devices/lab_pin.sym} 2500 1710 0 1 {name=l196 lab=d_a_w16}
T {poly as in drv_out, 88 % of the leg} 2540 1670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1680 0 0 {name=MD_a_base L=0.15 W=29.87 nf=6 mult=1 ad=4.331 pd=31.61 as=5.775 ps=42.15 nrd=0.009709 nrs=0.009709 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 1680 0 0 {name=l197 lab=en}
C {devices/lab_pin.sym} 3020 1650 0 1 {name=l198 lab=d_a_base}
C {devices/lab_pin.sym} 3020 1710 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 3020 1680 0 1 {name=l200 lab=vss}
T {one segment; switch as in drv_out, 13 % of 267 ohm} 3040 1670 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 3500 1680 0 0 {name=RD_a_base W=0.45 L=11.38 model=res_generic_po spiceprefix=X mult=6}
C {devices/lab_pin.sym} 3500 1650 0 1 {name=l201 lab=zmid}
C {devices/lab_pin.sym} 3500 1710 0 1 {name=l202 lab=d_a_base}
T {poly as in drv_out, 87 % of the leg} 3540 1670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1680 0 0 {name=MD_a_half L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 1680 0 0 {name=l203 lab=en}
C {devices/lab_pin.sym} 4020 1650 0 1 {name=l204 lab=d_a_half}
C {devices/lab_pin.sym} 4020 1710 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 4020 1680 0 1 {name=l206 lab=vss}
T {half of the weight-1 leg; switch as in drv_out, 12 % of 13333 ohm} 4040 1670 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 4500 1680 0 0 {name=RD_a_half W=0.45 L=95.92 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 1650 0 1 {name=l207 lab=zmid}
C {devices/lab_pin.sym} 4500 1710 0 1 {name=l208 lab=d_a_half}
T {poly as in drv_out, 88 % of the leg} 4540 1670 0 0 0.15 0.15 {}
T {vdd / 2} -200 1920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2080 0 0 {name=RDIV_UP W=1 L=40 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l210 lab=half}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l211 lab=vss}
T {about 80 kohm at tt: 11 uA from vdd; both halves alike, so half is vdd / 2} 40 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 500 2080 0 0 {name=RDIV_DN W=1 L=40 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 2050 0 1 {name=l212 lab=half}
C {devices/lab_pin.sym} 500 2110 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 480 2080 0 0 {name=l214 lab=vss}
T {about 80 kohm at tt: 11 uA from vdd; both halves alike, so half is vdd / 2} 540 2070 0 0 0.15 0.15 {}
T {FFE legs} -200 2320 0 0 0.25 0.25 {}
T {drv_out splits 1/24 and 2/24 of each segment off its base leg into two FFE legs. They follow the present symbol here, so the copies stay whole segments.} -200 2360 0 0 0.2 0.2 {}
T {Index 0 is the copy into zq, index 1 the one over the pull-down copy.} -200 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2480 0 0 {name=MUF1[1:0] L=0.15 W=4.65 nf=1 mult=1 ad=1.349 pd=9.88 as=1.349 ps=9.88 nrd=0.06237 nrs=0.06237 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2480 0 0 {name=lf1 lab=en_n}
C {devices/lab_pin.sym} 20 2450 0 1 {name=lf2 lab=vdd}
C {devices/lab_pin.sym} 20 2510 0 1 {name=lf3 lab=uf1[1:0]}
C {devices/lab_pin.sym} 20 2480 0 1 {name=lf4 lab=vdd}
T {1/24 FFE leg; switch as in drv_out, 26 % of 3600 ohm} 40 2470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 500 2480 0 0 {name=RUF1[1:0] W=0.45 L=21.78 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 2450 0 1 {name=lf5 lab=uf1[1:0]}
C {devices/lab_pin.sym} 500 2510 0 1 {name=lf6 lab=zmid,zq}
T {poly as in drv_out, 74 % of the leg} 540 2470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2480 0 0 {name=MUF2[1:0] L=0.15 W=9.29 nf=2 mult=1 ad=1.347 pd=9.87 as=2.694 ps=19.74 nrd=0.03122 nrs=0.03122 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2480 0 0 {name=lf7 lab=en_n}
C {devices/lab_pin.sym} 1020 2450 0 1 {name=lf8 lab=vdd}
C {devices/lab_pin.sym} 1020 2510 0 1 {name=lf9 lab=uf2[1:0]}
C {devices/lab_pin.sym} 1020 2480 0 1 {name=lf10 lab=vdd}
T {2/24 FFE leg; switch as in drv_out, 26 % of 1800 ohm} 1040 2470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1500 2480 0 0 {name=RUF2[1:0] W=0.45 L=10.89 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 2450 0 1 {name=lf11 lab=uf2[1:0]}
C {devices/lab_pin.sym} 1500 2510 0 1 {name=lf12 lab=zmid,zq}
T {poly as in drv_out, 74 % of the leg} 1540 2470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2480 0 0 {name=MDF1 L=0.15 W=2.41 nf=1 mult=1 ad=0.6989 pd=5.4 as=0.6989 ps=5.4 nrd=0.1203 nrs=0.1203 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2480 0 0 {name=lf13 lab=en}
C {devices/lab_pin.sym} 2020 2450 0 1 {name=lf14 lab=df1}
C {devices/lab_pin.sym} 2020 2510 0 1 {name=lf15 lab=vss}
C {devices/lab_pin.sym} 2020 2480 0 1 {name=lf16 lab=vss}
T {1/24 FFE leg; switch as in drv_out, 12 % of 3600 ohm} 2040 2470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 2500 2480 0 0 {name=RDF1 W=0.45 L=25.9 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 2450 0 1 {name=lf17 lab=zmid}
C {devices/lab_pin.sym} 2500 2510 0 1 {name=lf18 lab=df1}
T {poly as in drv_out, 88 % of the leg} 2540 2470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2480 0 0 {name=MDF2 L=0.15 W=4.81 nf=1 mult=1 ad=1.395 pd=10.2 as=1.395 ps=10.2 nrd=0.06029 nrs=0.06029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 2480 0 0 {name=lf19 lab=en}
C {devices/lab_pin.sym} 3020 2450 0 1 {name=lf20 lab=df2}
C {devices/lab_pin.sym} 3020 2510 0 1 {name=lf21 lab=vss}
C {devices/lab_pin.sym} 3020 2480 0 1 {name=lf22 lab=vss}
T {2/24 FFE leg; switch as in drv_out, 12 % of 1800 ohm} 3040 2470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 3500 2480 0 0 {name=RDF2 W=0.45 L=12.95 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 2450 0 1 {name=lf23 lab=zmid}
C {devices/lab_pin.sym} 3500 2510 0 1 {name=lf24 lab=df2}
T {poly as in drv_out, 88 % of the leg} 3540 2470 0 0 0.15 0.15 {}
