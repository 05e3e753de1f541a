v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_latch.sch    Post-tap hold latches of one slot} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=d[2:0]}
C {devices/ipin.sym} -600 -280 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -400 -300 0 0 {name=p3 lab=q[2:0]}
C {devices/iopin.sym} -200 -300 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=vss}
T {The latches are open while ck is high and close as the slot's own mux window closes, so the
post-tap mux reads the word through the next window while the word itself moves on.
The keeper is a pass gate on the opposite clock, so the input gate never fights it.} -600 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {Wp = 0.84 um: local clock, half the gate of one ser2 on the phase net} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {Wn = 0.42 um: local clock, half the gate of one ser2 on the phase net} 380 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=cki}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {Wp = 0.84 um: local clock, six pass gates} 780 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=cki}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {Wn = 0.42 um: local clock, six pass gates} 1180 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l17 lab=cki}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 lab=d[2:0]}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=x[2:0]}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {Wn = 0.42 um: input gate, minimum} -20 345 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M6[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l21 lab=ckb}
C {devices/lab_pin.sym} 420 270 0 1 {name=l22 lab=d[2:0]}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 lab=x[2:0]}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=vdd}
T {Wp = 0.42 um: input gate, minimum} 380 345 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M7[2:0] L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l25 lab=x[2:0]}
C {devices/lab_pin.sym} 820 270 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 lab=xb[2:0]}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=vdd}
T {Wp = 0.84 um: storage stage, one gate load} 780 345 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l29 lab=x[2:0]}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l30 lab=xb[2:0]}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 lab=vss}
T {Wn = 0.42 um: storage stage, one gate load} 1180 345 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M9[2:0] L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l33 lab=xb[2:0]}
C {devices/lab_pin.sym} 20 570 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=q[2:0]}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {Wp = 0.84 um: output, drives one mux data input and the keeper, settles a slot before the window} -20 645 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M10[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l37 lab=xb[2:0]}
C {devices/lab_pin.sym} 420 570 0 1 {name=l38 lab=q[2:0]}
C {devices/lab_pin.sym} 420 630 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 lab=vss}
T {Wn = 0.42 um: output, drives one mux data input and the keeper, settles a slot before the window} 380 645 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M11[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l41 lab=ckb}
C {devices/lab_pin.sym} 820 570 0 1 {name=l42 lab=q[2:0]}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 lab=x[2:0]}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 lab=vss}
T {Wn = 0.42 um: keeper gate, minimum} 780 645 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M12[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l45 lab=cki}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l46 lab=q[2:0]}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l47 lab=x[2:0]}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 lab=vdd}
T {Wp = 0.42 um: keeper gate, minimum} 1180 645 0 0 0.12 0.12 {}
