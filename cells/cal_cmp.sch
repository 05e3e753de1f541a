v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cal_cmp.sch    Calibration comparator} -400 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -900 0 0 {name=p1 lab=half}
C {devices/ipin.sym} -200 -870 0 0 {name=p2 lab=zq}
C {devices/ipin.sym} -200 -840 0 0 {name=p3 lab=zmid}
C {devices/ipin.sym} -200 -810 0 0 {name=p4 lab=tap1}
C {devices/ipin.sym} -200 -780 0 0 {name=p5 lab=lvl1}
C {devices/ipin.sym} -200 -750 0 0 {name=p6 lab=tap2}
C {devices/ipin.sym} -200 -720 0 0 {name=p7 lab=lvl2}
C {devices/ipin.sym} -200 -690 0 0 {name=p8 lab=cal_sel[1:0]}
C {devices/ipin.sym} -200 -660 0 0 {name=p9 lab=cal_swap}
C {devices/ipin.sym} -200 -630 0 0 {name=p10 lab=clk}
C {devices/opin.sym} -200 -600 0 0 {name=p11 lab=cal_out}
C {devices/iopin.sym} -200 -570 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -200 -540 0 0 {name=p13 lab=vss}
T {cal_sel 0: half against zq; 1: zmid against half; 2: tap1 against lvl1; 3: tap2 against lvl2.} -200 -360 0 0 0.2 0.2 {}
T {With cal_swap low, cal_out high means the first of the pair is higher: raise the code.} -200 -320 0 0 0.2 0.2 {}
T {cal_swap exchanges the two inputs ahead of the latch, so its offset changes sign against the} -200 -280 0 0 0.2 0.2 {}
T {signal and the average of the two searches cancels it. cal_out is not inverted back.} -200 -240 0 0 0.2 0.2 {}
T {StrongARM latch: evaluates while clk is high, every internal node reset while clk is low,} -200 -200 0 0 0.2 0.2 {}
T {so no decision remembers the last one. The latch kicks its inputs by about 0.25 V when clk} -200 -160 0 0 0.2 0.2 {}
T {rises. Behind the pass gates a source of 75 ohm and one of 40 kohm would recover from it} -200 -120 0 0 0.2 0.2 {}
T {at different rates within the decision, an offset that the swap cannot cancel. A 1 pF} -200 -80 0 0 0.2 0.2 {}
T {capacitor on each latch input holds both alike through the decision and cuts the kick to} -200 -40 0 0 0.2 0.2 {}
T {20 to 40 mV. Behind 40 kohm it settles in about 70 ns, so clk stays low for 1 us or more} -200 0 0 0 0.2 0.2 {}
T {before each decision.} -200 40 0 0 0.2 0.2 {}
T {Inverters keep the hold latch's state off oa and ob, which would bias the next decision.} -200 80 0 0 0.2 0.2 {}
T {Selects} -200 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPS0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 480 0 0 {name=l1 lab=cal_sel[0]}
C {devices/lab_pin.sym} 20 450 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 510 0 1 {name=l3 lab=s0n}
C {devices/lab_pin.sym} 20 480 0 1 {name=l4 lab=vdd}
T {static select} 40 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=MNS0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 480 0 0 {name=l5 lab=cal_sel[0]}
C {devices/lab_pin.sym} 520 450 0 1 {name=l6 lab=s0n}
C {devices/lab_pin.sym} 520 510 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 480 0 1 {name=l8 lab=vss}
T {static select} 540 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 480 0 0 {name=l9 lab=cal_sel[1]}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l11 lab=s1n}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l12 lab=vdd}
T {static select} 1040 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l13 lab=cal_sel[1]}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l14 lab=s1n}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l16 lab=vss}
T {static select} 1540 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 480 0 0 {name=MPSW L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l17 lab=cal_swap}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l19 lab=swn}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l20 lab=vdd}
T {static swap} 2040 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 480 0 0 {name=MNSW L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 480 0 0 {name=l21 lab=cal_swap}
C {devices/lab_pin.sym} 2520 450 0 1 {name=l22 lab=swn}
C {devices/lab_pin.sym} 2520 510 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2520 480 0 1 {name=l24 lab=vss}
T {static swap} 2540 470 0 0 0.15 0.15 {}
T {Input selectors} -200 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNPLUS_A0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 880 0 0 {name=l25 lab=s0n}
C {devices/lab_pin.sym} 20 850 0 1 {name=l26 lab=plus_a}
C {devices/lab_pin.sym} 20 910 0 1 {name=l27 lab=half}
C {devices/lab_pin.sym} 20 880 0 1 {name=l28 lab=vss}
T {pass gate into a gate input, no DC current} 40 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 880 0 0 {name=MPPLUS_A0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 880 0 0 {name=l29 lab=cal_sel[0]}
C {devices/lab_pin.sym} 520 850 0 1 {name=l30 lab=half}
C {devices/lab_pin.sym} 520 910 0 1 {name=l31 lab=plus_a}
C {devices/lab_pin.sym} 520 880 0 1 {name=l32 lab=vdd}
T {pass gate into a gate input, no DC current} 540 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 880 0 0 {name=MNPLUS_A1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 880 0 0 {name=l33 lab=cal_sel[0]}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l34 lab=plus_a}
C {devices/lab_pin.sym} 1020 910 0 1 {name=l35 lab=zmid}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l36 lab=vss}
T {pass gate into a gate input, no DC current} 1040 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 880 0 0 {name=MPPLUS_A1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l37 lab=s0n}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l38 lab=zmid}
C {devices/lab_pin.sym} 1520 910 0 1 {name=l39 lab=plus_a}
C {devices/lab_pin.sym} 1520 880 0 1 {name=l40 lab=vdd}
T {pass gate into a gate input, no DC current} 1540 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 880 0 0 {name=MNPLUS_B0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l41 lab=s0n}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l42 lab=plus_b}
C {devices/lab_pin.sym} 2020 910 0 1 {name=l43 lab=tap1}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l44 lab=vss}
T {pass gate into a gate input, no DC current} 2040 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 880 0 0 {name=MPPLUS_B0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 880 0 0 {name=l45 lab=cal_sel[0]}
C {devices/lab_pin.sym} 2520 850 0 1 {name=l46 lab=tap1}
C {devices/lab_pin.sym} 2520 910 0 1 {name=l47 lab=plus_b}
C {devices/lab_pin.sym} 2520 880 0 1 {name=l48 lab=vdd}
T {pass gate into a gate input, no DC current} 2540 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 880 0 0 {name=MNPLUS_B1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 880 0 0 {name=l49 lab=cal_sel[0]}
C {devices/lab_pin.sym} 3020 850 0 1 {name=l50 lab=plus_b}
C {devices/lab_pin.sym} 3020 910 0 1 {name=l51 lab=tap2}
C {devices/lab_pin.sym} 3020 880 0 1 {name=l52 lab=vss}
T {pass gate into a gate input, no DC current} 3040 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 880 0 0 {name=MPPLUS_B1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 880 0 0 {name=l53 lab=s0n}
C {devices/lab_pin.sym} 3520 850 0 1 {name=l54 lab=tap2}
C {devices/lab_pin.sym} 3520 910 0 1 {name=l55 lab=plus_b}
C {devices/lab_pin.sym} 3520 880 0 1 {name=l56 lab=vdd}
T {pass gate into a gate input, no DC current} 3540 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 880 0 0 {name=MNPLUS0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 880 0 0 {name=l57 lab=s1n}
C {devices/lab_pin.sym} 4020 850 0 1 {name=l58 lab=plus}
C {devices/lab_pin.sym} 4020 910 0 1 {name=l59 lab=plus_a}
C {devices/lab_pin.sym} 4020 880 0 1 {name=l60 lab=vss}
T {pass gate into a gate input, no DC current} 4040 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 880 0 0 {name=MPPLUS0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 880 0 0 {name=l61 lab=cal_sel[1]}
C {devices/lab_pin.sym} 4520 850 0 1 {name=l62 lab=plus_a}
C {devices/lab_pin.sym} 4520 910 0 1 {name=l63 lab=plus}
C {devices/lab_pin.sym} 4520 880 0 1 {name=l64 lab=vdd}
T {pass gate into a gate input, no DC current} 4540 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 880 0 0 {name=MNPLUS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4980 880 0 0 {name=l65 lab=cal_sel[1]}
C {devices/lab_pin.sym} 5020 850 0 1 {name=l66 lab=plus}
C {devices/lab_pin.sym} 5020 910 0 1 {name=l67 lab=plus_b}
C {devices/lab_pin.sym} 5020 880 0 1 {name=l68 lab=vss}
T {pass gate into a gate input, no DC current} 5040 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 880 0 0 {name=MPPLUS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5480 880 0 0 {name=l69 lab=s1n}
C {devices/lab_pin.sym} 5520 850 0 1 {name=l70 lab=plus_b}
C {devices/lab_pin.sym} 5520 910 0 1 {name=l71 lab=plus}
C {devices/lab_pin.sym} 5520 880 0 1 {name=l72 lab=vdd}
T {pass gate into a gate input, no DC current} 5540 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 880 0 0 {name=MNMINUS_A0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 880 0 0 {name=l73 lab=s0n}
C {devices/lab_pin.sym} 6020 850 0 1 {name=l74 lab=minus_a}
C {devices/lab_pin.sym} 6020 910 0 1 {name=l75 lab=zq}
C {devices/lab_pin.sym} 6020 880 0 1 {name=l76 lab=vss}
T {pass gate into a gate input, no DC current} 6040 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 880 0 0 {name=MPMINUS_A0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6480 880 0 0 {name=l77 lab=cal_sel[0]}
C {devices/lab_pin.sym} 6520 850 0 1 {name=l78 lab=zq}
C {devices/lab_pin.sym} 6520 910 0 1 {name=l79 lab=minus_a}
C {devices/lab_pin.sym} 6520 880 0 1 {name=l80 lab=vdd}
T {pass gate into a gate input, no DC current} 6540 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 880 0 0 {name=MNMINUS_A1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 880 0 0 {name=l81 lab=cal_sel[0]}
C {devices/lab_pin.sym} 7020 850 0 1 {name=l82 lab=minus_a}
C {devices/lab_pin.sym} 7020 910 0 1 {name=l83 lab=half}
C {devices/lab_pin.sym} 7020 880 0 1 {name=l84 lab=vss}
T {pass gate into a gate input, no DC current} 7040 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 7500 880 0 0 {name=MPMINUS_A1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7480 880 0 0 {name=l85 lab=s0n}
C {devices/lab_pin.sym} 7520 850 0 1 {name=l86 lab=half}
C {devices/lab_pin.sym} 7520 910 0 1 {name=l87 lab=minus_a}
C {devices/lab_pin.sym} 7520 880 0 1 {name=l88 lab=vdd}
T {pass gate into a gate input, no DC current} 7540 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=MNMINUS_B0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l89 lab=s0n}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l90 lab=minus_b}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l91 lab=lvl1}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l92 lab=vss}
T {pass gate into a gate input, no DC current} 40 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1180 0 0 {name=MPMINUS_B0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1180 0 0 {name=l93 lab=cal_sel[0]}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l94 lab=lvl1}
C {devices/lab_pin.sym} 520 1210 0 1 {name=l95 lab=minus_b}
C {devices/lab_pin.sym} 520 1180 0 1 {name=l96 lab=vdd}
T {pass gate into a gate input, no DC current} 540 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1180 0 0 {name=MNMINUS_B1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1180 0 0 {name=l97 lab=cal_sel[0]}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=l98 lab=minus_b}
C {devices/lab_pin.sym} 1020 1210 0 1 {name=l99 lab=lvl2}
C {devices/lab_pin.sym} 1020 1180 0 1 {name=l100 lab=vss}
T {pass gate into a gate input, no DC current} 1040 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1180 0 0 {name=MPMINUS_B1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1180 0 0 {name=l101 lab=s0n}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l102 lab=lvl2}
C {devices/lab_pin.sym} 1520 1210 0 1 {name=l103 lab=minus_b}
C {devices/lab_pin.sym} 1520 1180 0 1 {name=l104 lab=vdd}
T {pass gate into a gate input, no DC current} 1540 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1180 0 0 {name=MNMINUS0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1180 0 0 {name=l105 lab=s1n}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l106 lab=minus}
C {devices/lab_pin.sym} 2020 1210 0 1 {name=l107 lab=minus_a}
C {devices/lab_pin.sym} 2020 1180 0 1 {name=l108 lab=vss}
T {pass gate into a gate input, no DC current} 2040 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1180 0 0 {name=MPMINUS0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 1180 0 0 {name=l109 lab=cal_sel[1]}
C {devices/lab_pin.sym} 2520 1150 0 1 {name=l110 lab=minus_a}
C {devices/lab_pin.sym} 2520 1210 0 1 {name=l111 lab=minus}
C {devices/lab_pin.sym} 2520 1180 0 1 {name=l112 lab=vdd}
T {pass gate into a gate input, no DC current} 2540 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1180 0 0 {name=MNMINUS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 1180 0 0 {name=l113 lab=cal_sel[1]}
C {devices/lab_pin.sym} 3020 1150 0 1 {name=l114 lab=minus}
C {devices/lab_pin.sym} 3020 1210 0 1 {name=l115 lab=minus_b}
C {devices/lab_pin.sym} 3020 1180 0 1 {name=l116 lab=vss}
T {pass gate into a gate input, no DC current} 3040 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1180 0 0 {name=MPMINUS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 1180 0 0 {name=l117 lab=s1n}
C {devices/lab_pin.sym} 3520 1150 0 1 {name=l118 lab=minus_b}
C {devices/lab_pin.sym} 3520 1210 0 1 {name=l119 lab=minus}
C {devices/lab_pin.sym} 3520 1180 0 1 {name=l120 lab=vdd}
T {pass gate into a gate input, no DC current} 3540 1170 0 0 0.15 0.15 {}
T {Swap} -200 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=MNINP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l121 lab=swn}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l122 lab=inp}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l123 lab=plus}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l124 lab=vss}
T {pass gate into a gate input, no DC current} 40 1570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1580 0 0 {name=MPINP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1580 0 0 {name=l125 lab=cal_swap}
C {devices/lab_pin.sym} 520 1550 0 1 {name=l126 lab=plus}
C {devices/lab_pin.sym} 520 1610 0 1 {name=l127 lab=inp}
C {devices/lab_pin.sym} 520 1580 0 1 {name=l128 lab=vdd}
T {pass gate into a gate input, no DC current} 540 1570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1580 0 0 {name=MNINP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1580 0 0 {name=l129 lab=cal_swap}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l130 lab=inp}
C {devices/lab_pin.sym} 1020 1610 0 1 {name=l131 lab=minus}
C {devices/lab_pin.sym} 1020 1580 0 1 {name=l132 lab=vss}
T {pass gate into a gate input, no DC current} 1040 1570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1580 0 0 {name=MPINP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1580 0 0 {name=l133 lab=swn}
C {devices/lab_pin.sym} 1520 1550 0 1 {name=l134 lab=minus}
C {devices/lab_pin.sym} 1520 1610 0 1 {name=l135 lab=inp}
C {devices/lab_pin.sym} 1520 1580 0 1 {name=l136 lab=vdd}
T {pass gate into a gate input, no DC current} 1540 1570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1580 0 0 {name=MNINM0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1580 0 0 {name=l137 lab=swn}
C {devices/lab_pin.sym} 2020 1550 0 1 {name=l138 lab=inm}
C {devices/lab_pin.sym} 2020 1610 0 1 {name=l139 lab=minus}
C {devices/lab_pin.sym} 2020 1580 0 1 {name=l140 lab=vss}
T {pass gate into a gate input, no DC current} 2040 1570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1580 0 0 {name=MPINM0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 1580 0 0 {name=l141 lab=cal_swap}
C {devices/lab_pin.sym} 2520 1550 0 1 {name=l142 lab=minus}
C {devices/lab_pin.sym} 2520 1610 0 1 {name=l143 lab=inm}
C {devices/lab_pin.sym} 2520 1580 0 1 {name=l144 lab=vdd}
T {pass gate into a gate input, no DC current} 2540 1570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1580 0 0 {name=MNINM1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 1580 0 0 {name=l145 lab=cal_swap}
C {devices/lab_pin.sym} 3020 1550 0 1 {name=l146 lab=inm}
C {devices/lab_pin.sym} 3020 1610 0 1 {name=l147 lab=plus}
C {devices/lab_pin.sym} 3020 1580 0 1 {name=l148 lab=vss}
T {pass gate into a gate input, no DC current} 3040 1570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1580 0 0 {name=MPINM1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 1580 0 0 {name=l149 lab=swn}
C {devices/lab_pin.sym} 3520 1550 0 1 {name=l150 lab=plus}
C {devices/lab_pin.sym} 3520 1610 0 1 {name=l151 lab=inm}
C {devices/lab_pin.sym} 3520 1580 0 1 {name=l152 lab=vdd}
T {pass gate into a gate input, no DC current} 3540 1570 0 0 0.15 0.15 {}
T {Hold capacitors} -200 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1980 0 0 {name=CH_INP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l153 lab=inp}
C {devices/lab_pin.sym} 0 2010 0 1 {name=l154 lab=vss}
T {22 um MIM, about 1 pF: the input pair's kick divided by 20, alike on both sides} 40 1970 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1980 0 0 {name=CH_INM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1950 0 1 {name=l155 lab=inm}
C {devices/lab_pin.sym} 500 2010 0 1 {name=l156 lab=vss}
T {22 um MIM, about 1 pF: the input pair's kick divided by 20, alike on both sides} 540 1970 0 0 0.15 0.15 {}
T {Latch} -200 2220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2380 0 0 {name=MIN_P L=0.5 W=8 nf=2 mult=2 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 2380 0 0 {name=l157 lab=inp}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l158 lab=xa}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l159 lab=tail}
C {devices/lab_pin.sym} 20 2380 0 1 {name=l160 lab=vss}
T {LVT, 8 x 0.5 um, 2 in parallel: on at the 0.70 V common mode at ss, -40 C, where the standard pair left 0.16 mV undecided at 6 ns} 40 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2380 0 0 {name=MIN_M L=0.5 W=8 nf=2 mult=2 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 2380 0 0 {name=l161 lab=inm}
C {devices/lab_pin.sym} 520 2350 0 1 {name=l162 lab=xb}
C {devices/lab_pin.sym} 520 2410 0 1 {name=l163 lab=tail}
C {devices/lab_pin.sym} 520 2380 0 1 {name=l164 lab=vss}
T {LVT, 8 x 0.5 um, 2 in parallel: on at the 0.70 V common mode at ss, -40 C, where the standard pair left 0.16 mV undecided at 6 ns} 540 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2380 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2380 0 0 {name=l165 lab=clk}
C {devices/lab_pin.sym} 1020 2350 0 1 {name=l166 lab=tail}
C {devices/lab_pin.sym} 1020 2410 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1020 2380 0 1 {name=l168 lab=vss}
T {tail switch, a few hundred uA is plenty at DC} 1040 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2380 0 0 {name=MLN_A L=0.25 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2380 0 0 {name=l169 lab=ob}
C {devices/lab_pin.sym} 1520 2350 0 1 {name=l170 lab=oa}
C {devices/lab_pin.sym} 1520 2410 0 1 {name=l171 lab=xa}
C {devices/lab_pin.sym} 1520 2380 0 1 {name=l172 lab=vss}
T {cross-coupled, L = 0.25 um: regenerates 50 uV within 2 ns at ss, -40 C; the swap cancels its offset} 1540 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2380 0 0 {name=MLN_B L=0.25 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2380 0 0 {name=l173 lab=oa}
C {devices/lab_pin.sym} 2020 2350 0 1 {name=l174 lab=ob}
C {devices/lab_pin.sym} 2020 2410 0 1 {name=l175 lab=xb}
C {devices/lab_pin.sym} 2020 2380 0 1 {name=l176 lab=vss}
T {cross-coupled, L = 0.25 um: regenerates 50 uV within 2 ns at ss, -40 C; the swap cancels its offset} 2040 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2380 0 0 {name=MLP_A L=0.25 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 2380 0 0 {name=l177 lab=ob}
C {devices/lab_pin.sym} 2520 2350 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 2520 2410 0 1 {name=l179 lab=oa}
C {devices/lab_pin.sym} 2520 2380 0 1 {name=l180 lab=vdd}
T {cross-coupled, L = 0.25 um: regenerates 50 uV within 2 ns at ss, -40 C; the swap cancels its offset} 2540 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2380 0 0 {name=MLP_B L=0.25 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 2380 0 0 {name=l181 lab=oa}
C {devices/lab_pin.sym} 3020 2350 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 3020 2410 0 1 {name=l183 lab=ob}
C {devices/lab_pin.sym} 3020 2380 0 1 {name=l184 lab=vdd}
T {cross-coupled, L = 0.25 um: regenerates 50 uV within 2 ns at ss, -40 C; the swap cancels its offset} 3040 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2380 0 0 {name=MR_OA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 2380 0 0 {name=l185 lab=clk}
C {devices/lab_pin.sym} 3520 2350 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 3520 2410 0 1 {name=l187 lab=oa}
C {devices/lab_pin.sym} 3520 2380 0 1 {name=l188 lab=vdd}
T {reset while clk is low} 3540 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 2380 0 0 {name=MR_OB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 2380 0 0 {name=l189 lab=clk}
C {devices/lab_pin.sym} 4020 2350 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 4020 2410 0 1 {name=l191 lab=ob}
C {devices/lab_pin.sym} 4020 2380 0 1 {name=l192 lab=vdd}
T {reset while clk is low} 4040 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 2380 0 0 {name=MR_XA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 2380 0 0 {name=l193 lab=clk}
C {devices/lab_pin.sym} 4520 2350 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 4520 2410 0 1 {name=l195 lab=xa}
C {devices/lab_pin.sym} 4520 2380 0 1 {name=l196 lab=vdd}
T {reset while clk is low} 4540 2370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 2380 0 0 {name=MR_XB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4980 2380 0 0 {name=l197 lab=clk}
C {devices/lab_pin.sym} 5020 2350 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 5020 2410 0 1 {name=l199 lab=xb}
C {devices/lab_pin.sym} 5020 2380 0 1 {name=l200 lab=vdd}
T {reset while clk is low} 5040 2370 0 0 0.15 0.15 {}
T {Hold and output} -200 2620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2780 0 0 {name=MPISA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2780 0 0 {name=l201 lab=oa}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l203 lab=set}
C {devices/lab_pin.sym} 20 2780 0 1 {name=l204 lab=vdd}
T {isolates oa from the hold latch, minimum size} 40 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2780 0 0 {name=MNISA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2780 0 0 {name=l205 lab=oa}
C {devices/lab_pin.sym} 520 2750 0 1 {name=l206 lab=set}
C {devices/lab_pin.sym} 520 2810 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 520 2780 0 1 {name=l208 lab=vss}
T {isolates oa from the hold latch, minimum size} 540 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2780 0 0 {name=MPISB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2780 0 0 {name=l209 lab=ob}
C {devices/lab_pin.sym} 1020 2750 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1020 2810 0 1 {name=l211 lab=reset}
C {devices/lab_pin.sym} 1020 2780 0 1 {name=l212 lab=vdd}
T {isolates ob from the hold latch, minimum size} 1040 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2780 0 0 {name=MNISB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2780 0 0 {name=l213 lab=ob}
C {devices/lab_pin.sym} 1520 2750 0 1 {name=l214 lab=reset}
C {devices/lab_pin.sym} 1520 2810 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1520 2780 0 1 {name=l216 lab=vss}
T {isolates ob from the hold latch, minimum size} 1540 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2780 0 0 {name=MPHQ_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2780 0 0 {name=l217 lab=reset}
C {devices/lab_pin.sym} 2020 2750 0 1 {name=l218 lab=hq_s}
C {devices/lab_pin.sym} 2020 2810 0 1 {name=l219 lab=q}
C {devices/lab_pin.sym} 2020 2780 0 1 {name=l220 lab=vdd}
T {set-reset hold, static, stacked} 2040 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2780 0 0 {name=MPHQ_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 2780 0 0 {name=l221 lab=qb}
C {devices/lab_pin.sym} 2520 2750 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 2520 2810 0 1 {name=l223 lab=hq_s}
C {devices/lab_pin.sym} 2520 2780 0 1 {name=l224 lab=vdd}
T {set-reset hold, static, stacked} 2540 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2780 0 0 {name=MNHQ_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 2780 0 0 {name=l225 lab=reset}
C {devices/lab_pin.sym} 3020 2750 0 1 {name=l226 lab=q}
C {devices/lab_pin.sym} 3020 2810 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 3020 2780 0 1 {name=l228 lab=vss}
T {set-reset hold, static} 3040 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2780 0 0 {name=MNHQ_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 2780 0 0 {name=l229 lab=qb}
C {devices/lab_pin.sym} 3520 2750 0 1 {name=l230 lab=q}
C {devices/lab_pin.sym} 3520 2810 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 3520 2780 0 1 {name=l232 lab=vss}
T {set-reset hold, static} 3540 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 2780 0 0 {name=MPHQB_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 2780 0 0 {name=l233 lab=set}
C {devices/lab_pin.sym} 4020 2750 0 1 {name=l234 lab=hqb_s}
C {devices/lab_pin.sym} 4020 2810 0 1 {name=l235 lab=qb}
C {devices/lab_pin.sym} 4020 2780 0 1 {name=l236 lab=vdd}
T {set-reset hold, static, stacked} 4040 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 2780 0 0 {name=MPHQB_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 2780 0 0 {name=l237 lab=q}
C {devices/lab_pin.sym} 4520 2750 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 4520 2810 0 1 {name=l239 lab=hqb_s}
C {devices/lab_pin.sym} 4520 2780 0 1 {name=l240 lab=vdd}
T {set-reset hold, static, stacked} 4540 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 2780 0 0 {name=MNHQB_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4980 2780 0 0 {name=l241 lab=set}
C {devices/lab_pin.sym} 5020 2750 0 1 {name=l242 lab=qb}
C {devices/lab_pin.sym} 5020 2810 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 5020 2780 0 1 {name=l244 lab=vss}
T {set-reset hold, static} 5040 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 2780 0 0 {name=MNHQB_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5480 2780 0 0 {name=l245 lab=q}
C {devices/lab_pin.sym} 5520 2750 0 1 {name=l246 lab=qb}
C {devices/lab_pin.sym} 5520 2810 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 5520 2780 0 1 {name=l248 lab=vss}
T {set-reset hold, static} 5540 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 2780 0 0 {name=MPOUT L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 2780 0 0 {name=l249 lab=qb}
C {devices/lab_pin.sym} 6020 2750 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 6020 2810 0 1 {name=l251 lab=cal_out}
C {devices/lab_pin.sym} 6020 2780 0 1 {name=l252 lab=vdd}
T {drives the logic's input and its route} 6040 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 2780 0 0 {name=MNOUT L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6480 2780 0 0 {name=l253 lab=qb}
C {devices/lab_pin.sym} 6520 2750 0 1 {name=l254 lab=cal_out}
C {devices/lab_pin.sym} 6520 2810 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 6520 2780 0 1 {name=l256 lab=vss}
T {drives the logic's input and its route} 6540 2770 0 0 0.15 0.15 {}
