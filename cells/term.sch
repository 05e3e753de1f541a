v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term.sch    Centre-tapped 50 ohm termination with idle keeper} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -320 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -360 -290 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -360 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -360 -230 0 0 {name=p4 lab=vss}
T {Legs} -360 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M1 L=0.15 W=600 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l7 lab=up}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l8 lab=vdd}
T {W = 600 um: 6.7 ohm at tt, 7.7 ohm at ss with 9 mA in the leg} -140 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -180 20 0 0 {name=R1 W=5.73 L=2 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} -180 -10 0 1 {name=l9 lab=pad}
C {devices/lab_pin.sym} -180 50 0 1 {name=l10 lab=up}
C {devices/lab_pin.sym} -200 20 0 0 {name=l11 lab=vss}
T {two 5.73 x 2 um in parallel: 93 ohm at tt, long enough that the body outweighs the heads} -140 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -180 160 0 0 {name=R2 W=5.73 L=2 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} -180 130 0 1 {name=l12 lab=pad}
C {devices/lab_pin.sym} -180 190 0 1 {name=l13 lab=down}
C {devices/lab_pin.sym} -200 160 0 0 {name=l14 lab=vss}
T {same as R1, so the leg pair is a 50 ohm Thevenin source at vdd / 2} -140 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 280 0 0 {name=M2 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 280 0 0 {name=l15 lab=en_n}
C {devices/lab_pin.sym} -180 250 0 1 {name=l16 lab=down}
C {devices/lab_pin.sym} -180 310 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -180 280 0 1 {name=l18 lab=vss}
T {W = 160 um: 6.0 ohm at tt, 8.2 ohm at ss} -140 270 0 0 0.15 0.15 {}
T {Enable buffers} 300 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l21 lab=en_b}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l22 lab=vdd}
T {8 um: M1 fully on within 1 ns of a wake at ss, so the clock pad settles before rx_div counts} 460 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l24 lab=en_b}
C {devices/lab_pin.sym} 420 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l26 lab=vss}
T {equal to M3: M1's gate falls at wake as fast as it rises at idle} 460 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 140 0 0 {name=l27 lab=en_b}
C {devices/lab_pin.sym} 420 110 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 420 170 0 1 {name=l29 lab=en_n}
C {devices/lab_pin.sym} 420 140 0 1 {name=l30 lab=vdd}
T {8 um: M2 on within 1 ns of a wake at ss, with M1} 460 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 240 0 0 {name=l31 lab=en_b}
C {devices/lab_pin.sym} 420 210 0 1 {name=l32 lab=en_n}
C {devices/lab_pin.sym} 420 270 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 240 0 1 {name=l34 lab=vss}
T {half of M5} 460 230 0 0 0.15 0.15 {}
T {Idle keeper} 300 380 0 0 0.25 0.25 {}
T {The stacks are both diode connected and settle at their crossing near vdd / 2.} 300 410 0 0 0.15 0.15 {}
T {The low-Vt PMOS balances the standard NMOS, whose long-channel threshold is far lower than the standard PMOS.} 300 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 520 0 0 {name=M7 L=8 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 520 0 0 {name=l35 lab=pad}
C {devices/lab_pin.sym} 420 490 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 420 550 0 1 {name=l37 lab=keep_p}
C {devices/lab_pin.sym} 420 520 0 1 {name=l38 lab=vdd}
T {1.1 / 8 um, two in series: 0.3 uA at tt, 0.5 uA at ff, crossing within 25 mV of vdd / 2} 460 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 620 0 0 {name=M8 L=8 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 620 0 0 {name=l39 lab=pad}
C {devices/lab_pin.sym} 420 590 0 1 {name=l40 lab=keep_p}
C {devices/lab_pin.sym} 420 650 0 1 {name=l41 lab=pad}
C {devices/lab_pin.sym} 420 620 0 1 {name=l42 lab=vdd}
T {second half of the PMOS stack} 460 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 740 0 0 {name=M9 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 740 0 0 {name=l43 lab=pad}
C {devices/lab_pin.sym} 420 710 0 1 {name=l44 lab=pad}
C {devices/lab_pin.sym} 420 770 0 1 {name=l45 lab=keep_n}
C {devices/lab_pin.sym} 420 740 0 1 {name=l46 lab=vss}
T {0.42 / 8 um, two in series, matched to M7 and M8} 460 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=M10 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 840 0 0 {name=l47 lab=pad}
C {devices/lab_pin.sym} 420 810 0 1 {name=l48 lab=keep_n}
C {devices/lab_pin.sym} 420 870 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 420 840 0 1 {name=l50 lab=vss}
T {second half of the NMOS stack} 460 830 0 0 0.15 0.15 {}
