v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=PD}
C {devices/opin.sym} -400 -380 0 0 {name=p2 lab=PDA}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=PDA_B}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VSSA}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.2 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=PD_B}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=PD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {W=1 L=0.2: PD complement on VDDD, L for leakage} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=PD_B}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=VSSD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=PD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSSA}
T {W=0.5: PD complement on VDDD} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=SHB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=VSSA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=PD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSSA}
T {W=1: overpowers the PMOS at VDDD 1.62 V, VDDA 1.98 V, ss, -40 C} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=SH}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSSA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=PD_B}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSSA}
T {W=1: overpowers the PMOS at VDDD 1.62 V, VDDA 1.98 V, ss, -40 C} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.2 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=SHB}
C {devices/lab_pin.sym} 20 170 0 0 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=SH}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VDDA}
T {W=0.42 L=0.2: weak cross-coupled pull-up, no static current} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M6 L=0.2 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l21 lab=SH}
C {devices/lab_pin.sym} 420 170 0 0 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 lab=SHB}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=VDDA}
T {W=0.42 L=0.2: weak cross-coupled pull-up, no static current} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M7 L=0.2 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l25 lab=PDA_B}
C {devices/lab_pin.sym} 820 170 0 0 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 780 200 0 0 {name=l27 lab=SH}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=VDDA}
T {W=1 L=0.2: PDA_B into the clock gate and the bias} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=0.5 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=PDA_B}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l31 lab=SH}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=VSSA}
T {W=0.5: PDA_B into the clock gate and the bias} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.2 W=4 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l33 lab=PDA}
C {devices/lab_pin.sym} 20 370 0 0 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=SHB}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=VDDA}
T {W=4 L=0.2: PDA into 100 fF of ladder switch gate in 0.5 ns} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=PDA}
C {devices/lab_pin.sym} 420 430 0 0 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 lab=SHB}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=VSSA}
T {W=2: PDA into 100 fF of ladder switch gate in 0.5 ns} 460 390 0 0 0.2 0.2 {}
