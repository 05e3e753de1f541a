v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_keep.sch    Post-tap hold latches of one slot, kept statically} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=d[2:0]}
C {devices/ipin.sym} -600 -280 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=ckb}
C {devices/opin.sym} -400 -300 0 0 {name=p4 lab=q[2:0]}
C {devices/iopin.sym} -200 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p6 lab=vss}
T {The pass gates are on while ck is high and ckb low, and turn off as the slot's own mux
window closes. The weak keeper then holds q, which the post-tap mux reads in the next window.} -600 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=d[2:0]}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=q[2:0]}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Wn = 0.42 um: minimum, overrides the keeper through the word's own gate} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=d[2:0]}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=q[2:0]}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {Wp = 0.42 um: minimum, passes the high level in full} 380 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3[2:0] L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=q[2:0]}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=qb[2:0]}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {Wp = 0.84 um: sense stage, drives the keeper only} 780 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=q[2:0]}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=qb[2:0]}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {Wn = 0.42 um: sense stage, drives the keeper only} 1180 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5[2:0] L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l17 lab=qb[2:0]}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=q[2:0]}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {Wp = 0.42 um, L = 0.5 um: weak keeper, a third of a minimum device, so the pass gates flip it} -20 345 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6[2:0] L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l21 lab=qb[2:0]}
C {devices/lab_pin.sym} 420 270 0 1 {name=l22 lab=q[2:0]}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
T {Wn = 0.42 um, L = 0.5 um: weak keeper, a third of a minimum device, so the pass gates flip it} 380 345 0 0 0.12 0.12 {}
