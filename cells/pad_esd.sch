v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad_esd.sch    Bond pad with ESD diodes and padding cap} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -300 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -360 -270 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -360 -240 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/diode.sym} -200 -160 0 0 {name=D1
model=diode_pd2nw_05v5_esd
area=52
perim=84
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -190 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l2 lab=pad}
T {2 x 40 um stripe, 84 um of junction edge for about 1.3 A HBM peak to vdd. ESD model: area 52 grows by 1.54 inside it to the 80 um2 drawn, and its 1.1 ohm series resistance keeps the pad's clamping smooth} -160 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} -200 0 0 0 {name=D2
model=diode_pw2nd_05v5_esd
area=52
perim=84
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} -200 30 0 0 {name=l4 lab=vss}
T {2 x 40 um stripe, 84 um of junction edge for about 1.3 A HBM peak to vss. ESD model as for D1} -160 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 160 0 0 {name=C1 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 130 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} -200 190 0 0 {name=l6 lab=vss}
T {5.6 x 5.6 um tops the pad up to 200 fF at the ff corner (low cap, -40 C)} -160 140 0 0 0.15 0.15 {}
C {devices/capa.sym} -200 300 0 0 {name=Cw1 m=1 value=40f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -200 270 0 0 {name=l7 lab=pad}
C {devices/lab_pin.sym} -200 330 0 0 {name=l8 lab=vss}
T {wire estimate: 50 x 50 um met5 bond pad and its via stack to substrate} -160 280 0 0 0.15 0.15 {}
