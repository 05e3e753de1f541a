v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer_p.sch    StrongARM slicer, PMOS input, SR latch} -400 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
T {StrongARM core} -40 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=xa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W = 16 um: more current at ss, -40 C, where a 0.43 V input leaves 0.2 V of overdrive; gm near the NMOS slicers' aperture} 110 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 30 0 1 {name=l5 lab=xb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 lab=vdd}
T {matched to M1} 550 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=M3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=vdd}
T {W = 20 um: evaluates on clk low, aperture between the NMOS slicers at 0.9 and 1.2 V} 990 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=M4 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l13 lab=oa}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l14 lab=ob}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l15 lab=xa}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l16 lab=vdd}
T {LVT, 4 / 0.35 um: with the NMOS pair it must fit two thresholds under 1.71 V at -40 C} 1430 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M5 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=ob}
C {devices/lab_pin.sym} -20 160 0 0 {name=l18 lab=oa}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=xb}
C {devices/lab_pin.sym} 20 160 0 1 {name=l20 lab=vdd}
T {matched to M4} 110 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 160 0 0 {name=M6 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 130 0 1 {name=l21 lab=oa}
C {devices/lab_pin.sym} 420 160 0 0 {name=l22 lab=ob}
C {devices/lab_pin.sym} 460 190 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 460 160 0 1 {name=l24 lab=vss}
T {LVT: regenerates from a lower common-mode rise at ss, -40 C} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 160 0 0 {name=M7 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 130 0 1 {name=l25 lab=ob}
C {devices/lab_pin.sym} 860 160 0 0 {name=l26 lab=oa}
C {devices/lab_pin.sym} 900 190 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 900 160 0 1 {name=l28 lab=vss}
T {matched to M6} 990 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 160 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 130 0 1 {name=l29 lab=oa}
C {devices/lab_pin.sym} 1300 160 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1340 190 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1340 160 0 1 {name=l32 lab=vss}
T {output discharge} 1430 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l33 lab=ob}
C {devices/lab_pin.sym} -20 320 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 20 350 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l36 lab=vss}
T {matched to M8} 110 300 0 0 0.15 0.15 {}
T {SR latch} -40 710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M12 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l37 lab=reset}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 lab=oa}
C {devices/lab_pin.sym} 20 770 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l40 lab=vdd}
T {strong PMOS puts the trip point high, so the common-mode rise never resets} 110 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 800 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 770 0 1 {name=l41 lab=reset}
C {devices/lab_pin.sym} 420 800 0 0 {name=l42 lab=oa}
C {devices/lab_pin.sym} 460 830 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 460 800 0 1 {name=l44 lab=vss}
T {trip point set against M12} 550 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 800 0 0 {name=M14 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 830 0 1 {name=l45 lab=set}
C {devices/lab_pin.sym} 860 800 0 0 {name=l46 lab=ob}
C {devices/lab_pin.sym} 900 770 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 900 800 0 1 {name=l48 lab=vdd}
T {matched to M12} 990 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 800 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l49 lab=set}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l50 lab=ob}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1340 800 0 1 {name=l52 lab=vss}
T {matched to M13} 1430 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l53 lab=q}
C {devices/lab_pin.sym} -20 960 0 0 {name=l54 lab=set}
C {devices/lab_pin.sym} 20 930 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l56 lab=vdd}
T {NAND pull-ups, drive one deser4 input} 110 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 960 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 990 0 1 {name=l57 lab=q}
C {devices/lab_pin.sym} 420 960 0 0 {name=l58 lab=qb}
C {devices/lab_pin.sym} 460 930 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 460 960 0 1 {name=l60 lab=vdd}
T {as M16} 550 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 960 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 930 0 1 {name=l61 lab=q}
C {devices/lab_pin.sym} 860 960 0 0 {name=l62 lab=set}
C {devices/lab_pin.sym} 900 990 0 1 {name=l63 lab=q1}
C {devices/lab_pin.sym} 900 960 0 1 {name=l64 lab=vss}
T {NAND pull-down stack} 990 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 960 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 930 0 1 {name=l65 lab=q1}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 1340 990 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1340 960 0 1 {name=l68 lab=vss}
T {series partner of M18} 1430 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l69 lab=qb}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l70 lab=reset}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l72 lab=vdd}
T {matched to M16} 110 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1120 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1150 0 1 {name=l73 lab=qb}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 460 1090 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 460 1120 0 1 {name=l76 lab=vdd}
T {matched to M17} 550 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1120 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1090 0 1 {name=l77 lab=qb}
C {devices/lab_pin.sym} 860 1120 0 0 {name=l78 lab=reset}
C {devices/lab_pin.sym} 900 1150 0 1 {name=l79 lab=q2}
C {devices/lab_pin.sym} 900 1120 0 1 {name=l80 lab=vss}
T {matched to M18} 990 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1120 0 0 {name=M23 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1090 0 1 {name=l81 lab=q2}
C {devices/lab_pin.sym} 1300 1120 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 1340 1150 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1340 1120 0 1 {name=l84 lab=vss}
T {matched to M19} 1430 1100 0 0 0.15 0.15 {}
