v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_pass.sch    Post-tap sampling gates of one slot} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=d[2:0]}
C {devices/ipin.sym} -600 -280 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=ckb}
C {devices/opin.sym} -400 -300 0 0 {name=p4 lab=q[2:0]}
C {devices/iopin.sym} -200 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p6 lab=vss}
T {The gates are on while ck is high and ckb low. They open off the slot's own mux window,
and q then holds the word on the gate of the post-tap mux's input inverter until ck rises again,
1 ns later.} -600 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=d[2:0]}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=q[2:0]}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Wn = 0.42 um: minimum, charges one mux data input within the 1 ns that ck is high} -20 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=d[2:0]}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=q[2:0]}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {Wp = 0.42 um: minimum, passes the high level in full} 380 45 0 0 0.12 0.12 {}
