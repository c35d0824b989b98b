v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=PDA_B}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=CLKC}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.2 W=24 nf=4 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=GATED_B}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {W=24 nf=4: GATED_B rise sets the CLK fall to CLKC delay, L=0.2 for leakage} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.2 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=GATED_B}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=PDA_B}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDA}
T {W=1: holds GATED_B high in power-down only} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=16 nf=2 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=GATED_B}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=STACK}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSSA}
T {W=16 nf=2: two in series, GATED_B fall} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=16 nf=2 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=STACK}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSSA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=PDA_B}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSSA}
T {W=16 nf=2: bottom of the stack, so no node toggles in power-down} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.2 W=64 nf=8 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=CLKC}
C {devices/lab_pin.sym} 20 170 0 0 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=GATED_B}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VDDA}
T {W=64 nf=8: CLKC rise under 80 ps into 15 comparators and 105 fF, L for leakage} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=20 nf=4 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=CLKC}
C {devices/lab_pin.sym} 420 230 0 0 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 lab=GATED_B}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=VSSA}
T {W=20 nf=4: CLKC fall under 80 ps at ss_cold} 460 190 0 0 0.2 0.2 {}
