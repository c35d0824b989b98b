v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=CLKC}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=T}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSSA}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VDDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.5 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSSA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CLKC}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
T {W=0.5 L=0.5: DP, DN take about 300 ps to fall, so the pair integrates, L for leakage} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.42 W=1.5 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=DP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSSA}
T {W=1.5 L=0.42: 0.63 um2 for 6 mV pair sigma, 8 fF at the input} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.42 W=1.5 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=DN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSSA}
T {W=1.5 L=0.42: 0.63 um2 for 6 mV pair sigma, 8 fF at the input} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.2 W=0.84 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=DP}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=CLKC}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDDA}
T {W=0.84: restores DP, DN well within the reset phase} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.2 W=0.84 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=DN}
C {devices/lab_pin.sym} 20 170 0 0 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=CLKC}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VDDA}
T {W=0.84: restores DP, DN well within the reset phase} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M6 L=0.2 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l21 lab=CLKB}
C {devices/lab_pin.sym} 420 170 0 0 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 lab=CLKC}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=VDDA}
T {W=1 L=0.2: CLKB about 50 ps after CLKC, L for leakage} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=0.5 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=CLKB}
C {devices/lab_pin.sym} 820 230 0 0 {name=l26 lab=VSSA}
C {devices/lab_pin.sym} 780 200 0 0 {name=l27 lab=CLKC}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=VSSA}
T {W=0.5: CLKB fall turns tail2 on before DP, DN cross} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.2 W=6 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l29 lab=TAIL2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l31 lab=CLKB}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=VDDA}
T {W=6: regeneration current, 5 mV resolved in 1.1 ns at ss_cold, L=0.2 for leakage} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l34 lab=VSSA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=DP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=VSSA}
T {W=2: holds OUTP, OUTN low in reset, passes the DP, DN imbalance} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 420 430 0 0 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 lab=DN}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=VSSA}
T {W=2: holds OUTP, OUTN low in reset, passes the DP, DN imbalance} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M11 L=0.2 W=3 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 820 370 0 0 {name=l42 lab=TAIL2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=VDDA}
T {W=3: PMOS half of the latch sets the regeneration time, L for leakage} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M12 L=0.2 W=3 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l46 lab=TAIL2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l47 lab=OUTP}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=VDDA}
T {W=3: PMOS half of the latch sets the regeneration time, L for leakage} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 lab=VSSA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=OUTN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VSSA}
T {W=1: NMOS half of the latch, kept small for light OUTP, OUTN load} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 L=0.15 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=OUTN}
C {devices/lab_pin.sym} 420 630 0 0 {name=l54 lab=VSSA}
C {devices/lab_pin.sym} 380 600 0 0 {name=l55 lab=OUTP}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=VSSA}
T {W=1: NMOS half of the latch, kept small for light OUTP, OUTN load} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15 L=0.2 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l57 lab=QBX}
C {devices/lab_pin.sym} 820 570 0 0 {name=l58 lab=VDDA}
C {devices/lab_pin.sym} 780 600 0 0 {name=l59 lab=OUTP}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=VDDA}
T {W=1 L=0.2: two in series, larger ones slow the latch by their load} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M16 L=0.2 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l61 lab=QB}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l62 lab=QBX}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l63 lab=Q}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=VDDA}
T {W=1 L=0.2: two in series, larger ones slow the latch by their load} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=0.5 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=QB}
C {devices/lab_pin.sym} 20 830 0 0 {name=l66 lab=VSSA}
C {devices/lab_pin.sym} -20 800 0 0 {name=l67 lab=OUTP}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=VSSA}
T {W=0.5: set or reset input, light load on OUTP, OUTN} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M18 L=0.15 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l69 lab=QB}
C {devices/lab_pin.sym} 420 830 0 0 {name=l70 lab=VSSA}
C {devices/lab_pin.sym} 380 800 0 0 {name=l71 lab=Q}
C {devices/lab_pin.sym} 420 800 0 0 {name=l72 lab=VSSA}
T {W=0.42 minimum: holding path of the SR latch} 460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M19 L=0.2 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l73 lab=QX}
C {devices/lab_pin.sym} 820 770 0 0 {name=l74 lab=VDDA}
C {devices/lab_pin.sym} 780 800 0 0 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 820 800 0 0 {name=l76 lab=VDDA}
T {W=1 L=0.2: two in series, larger ones slow the latch by their load} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M20 L=0.2 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l77 lab=Q}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l78 lab=QX}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l79 lab=QB}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l80 lab=VDDA}
T {W=1 L=0.2: two in series, larger ones slow the latch by their load} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M21 L=0.15 W=0.5 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 lab=Q}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l82 lab=VSSA}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l83 lab=OUTN}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=VSSA}
T {W=0.5: set or reset input, light load on OUTP, OUTN} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l85 lab=Q}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l86 lab=VSSA}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l87 lab=QB}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l88 lab=VSSA}
T {W=0.42 minimum: holding path of the SR latch} 460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M23 L=0.15 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l89 lab=SHB}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l90 lab=VSSD}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l91 lab=Q}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l92 lab=VSSA}
T {W=1: overpowers the PMOS at VDDA 1.62 V, VDDD 1.98 V. Body on VSSA, which owns every substrate tap} 860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M24 L=0.15 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l93 lab=SH}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l94 lab=VSSD}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l95 lab=QB}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l96 lab=VSSA}
T {W=1: overpowers the PMOS at VDDA 1.62 V, VDDD 1.98 V. Body on VSSA, which owns every substrate tap} 1260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M25 L=0.2 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l97 lab=SHB}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l98 lab=VDDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l99 lab=SH}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDDD}
T {W=0.42 L=0.2: weak cross-coupled pull-up, no static current} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M26 L=0.2 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l101 lab=SH}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l102 lab=VDDD}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l103 lab=SHB}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 lab=VDDD}
T {W=0.42 L=0.2: weak cross-coupled pull-up, no static current} 460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M27 L=0.2 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l105 lab=T}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l106 lab=VDDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l107 lab=SHB}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 lab=VDDD}
T {W=1 L=0.2: T into the encoder flip-flop and its route} 860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M28 L=0.15 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l109 lab=T}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l110 lab=VSSD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l111 lab=SHB}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 lab=VSSA}
T {W=1: T falls into the encoder flip-flop and a 40 um route within 2 ns at ss_cold. Body on VSSA, which owns every substrate tap} 1260 1190 0 0 0.2 0.2 {}
