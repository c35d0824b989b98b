v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=PDA}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=PDA_B}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=NBIAS}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M4 L=1 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=PB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {lvt W=2 L=1: 9.4 uA loop diode. Short L keeps the PB pole fast for the 35 ns wake} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=1 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=NG}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDA}
T {same as M4, 1:1 loop mirror} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M5 L=1 W=8 nf=4 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=NBIAS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDDA}
T {4 x M4 in the same 2 um fingers: 37.5 uA into the NBIAS diode} 840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M7 L=1 W=32 nf=16 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=NBIAS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=PBK}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDDA}
T {W=32 in 2 um fingers: 16 x M4, 150 uA into NBIAS, gate on PB only during the kick} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=1 W=48 nf=8 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=NG}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=NS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VSSA}
T {4 x M1 in the same 6 um fingers: the beta multiplier ratio} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M1 L=1 W=12 nf=2 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=NG}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=NG}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=VSSA}
T {lvt W=12 L=1: loop diode at about the current density of the input pairs, so gm x RL follows 1/R1 over the corners} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6 L=0.5 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=NBIAS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=NBIAS}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=VSSA}
T {W=2 L=0.5: half a tail, in the 2 um fingers of the tails so their narrow-width threshold shifts alike} 840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M10 L=0.5 W=8 nf=4 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=BD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=NBIAS}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=VSSA}
T {4 x M6, balances M7 so the kick settles where NBIAS will} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 400 0 0 {name=R1 L=12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l33 lab=NS}
C {devices/lab_pin.sym} 0 430 0 0 {name=l34 lab=VSSA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=VSSA}
T {L=12: 9.4 uA in the loop at tt, centres the preamplifier gain at 9 dB. Same type as the loads} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M9 L=0.15 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l36 lab=NBIAS}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l37 lab=KICK}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l38 lab=BD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l39 lab=VSSA}
T {W=1 L=0.15: joins M10 to NBIAS during the kick} 1240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M8 L=0.15 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l40 lab=PB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l41 lab=KICK}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l42 lab=PBK}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l43 lab=VSSA}
T {lvt W=2: passes PB near 0.7 V at ss_cold during the kick} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M15 L=8 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l44 lab=SN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l45 lab=PDA}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l46 lab=VDDA}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l47 lab=VDDA}
T {L=8: about 0.9 uA pull-up on SN} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M16 L=0.5 W=12 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l48 lab=SN}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l49 lab=NG}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l50 lab=VSSA}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l51 lab=VSSA}
T {lvt W=12 L=0.5: about twice M1, so it holds SN low once the loop runs} 2040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M17 L=1 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l52 lab=PB}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l53 lab=SN}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l54 lab=VSSA}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l55 lab=VSSA}
T {minimum W: pulls PB down while SN is high, L for leakage} 2040 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M14 L=0.5 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l56 lab=SN}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l57 lab=PDA}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l58 lab=VSSA}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l59 lab=VSSA}
T {holds SN low in power-down} 2040 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M13 L=0.5 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l60 lab=PB}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l61 lab=PDA_B}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l62 lab=VDDA}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l63 lab=VDDA}
T {turns the PMOS mirror off in power-down} 2440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M11 L=0.5 W=1 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l64 lab=NBIAS}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l65 lab=PDA}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l66 lab=VSSA}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l67 lab=VSSA}
T {pulls NBIAS to VSSA in power-down} 2440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M12 L=0.5 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l68 lab=NG}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l69 lab=PDA}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l70 lab=VSSA}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l71 lab=VSSA}
T {holds NG low in power-down} 2440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M27 L=4 W=4 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l72 lab=NG}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l73 lab=PDA_B}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l74 lab=NG}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l75 lab=NG}
T {W=4 L=4: 140 fF in accumulation, lifts NG near its level at release} 2440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M18 L=0.2 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l76 lab=DLY}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l77 lab=PDA_B}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l78 lab=VDDA}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l79 lab=VDDA}
T {W=2 L=0.2: recharges DLY within a few ns of PD, so the kick fires after any sleep} 2840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 200 0 0 {name=R2 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 170 0 0 {name=l80 lab=DLY}
C {devices/lab_pin.sym} 2800 230 0 0 {name=l81 lab=DR}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l82 lab=VSSA}
T {L=18: about 17 kOhm, sets the kick length with M20. Longer, the kick holds NBIAS high at ff_hot past 35 ns} 2840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M19 L=0.5 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l83 lab=DR}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l84 lab=PDA_B}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l85 lab=VSSA}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l86 lab=VSSA}
T {starts the DLY discharge at release} 2840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M20 L=6 W=6 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l88 lab=DLY}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l89 lab=VSSA}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l90 lab=VSSA}
T {W=6 L=6: 300 fF, about 12 ns of kick at tt} 2840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M21 L=0.5 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l91 lab=KICK_B}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l92 lab=PDA_B}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l94 lab=VDDA}
T {NAND, L for leakage} 3240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M22 L=0.5 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l95 lab=KICK_B}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l96 lab=DLY}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l98 lab=VDDA}
T {NAND, L for leakage} 3640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=M23 L=0.5 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l99 lab=KICK_B}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l100 lab=PDA_B}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l101 lab=KX}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l102 lab=VSSA}
T {W=2: KICK must rise within the M28 step} 3240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=M24 L=0.5 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l103 lab=KX}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l104 lab=DLY}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l105 lab=VSSA}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l106 lab=VSSA}
T {W=2, as M23} 3240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=M25 L=0.5 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l107 lab=KICK}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l108 lab=KICK_B}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l110 lab=VDDA}
T {W=2: drives the M9, M8 and M29 gates and their wiring within the M28 step} 4040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=M26 L=0.5 W=0.42 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 0 {name=l111 lab=KICK}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l112 lab=KICK_B}
C {devices/lab_pin.sym} 4020 230 0 0 {name=l113 lab=VSSA}
C {devices/lab_pin.sym} 4020 200 0 0 {name=l114 lab=VSSA}
T {drives the M9 gate} 4040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M28 L=6.4 W=9 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l117 lab=PDA}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l118 lab=PBC}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l119 lab=PDA}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l120 lab=PDA}
T {W=9 L=6.4: 480 fF, drops PB at release through M31 against the drawn wiring on PB and PBK. Sized with R2 so that NBIAS is within 3 mV 35 ns after a long or a 10 ns sleep at ss_cold and after release at ff_hot} 2440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M29 L=0.15 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l121 lab=PBK}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l122 lab=KICK}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l123 lab=VDDA}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l124 lab=VDDA}
T {W=2 L=0.15: turns M7 off fast at the end of the kick, or NBIAS overshoots} 1640 190 0 0 0.2 0.2 {}
T {beta multiplier and NBIAS branch} 0 -150 0 0 0.4 0.4 {}
T {release kick} 1200 -150 0 0 0.4 0.4 {}
T {start-up} 2000 -150 0 0 0.4 0.4 {}
T {power-down} 2400 -150 0 0 0.4 0.4 {}
T {kick timing} 2800 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 400 0 0 {name=M30 L=0.5 W=8 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l125 lab=PB}
C {devices/lab_pin.sym} 380 400 0 0 {name=l126 lab=NG}
C {devices/lab_pin.sym} 420 430 0 0 {name=l127 lab=X}
C {devices/lab_pin.sym} 420 400 0 0 {name=l128 lab=VSSA}
T {native W=8 L=0.5: cascode with its gate on NG, holds X a little below NG so the Vds of M2 does not follow VDDA, and leaves M3 its headroom at ss_cold} 440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1000 0 0 {name=M31 L=0.15 W=2 nf=1 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l133 lab=PB}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l134 lab=DLY}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l135 lab=PBC}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l136 lab=VSSA}
T {lvt W=2 L=0.15: joins M28 to PB only until DLY falls. Left on, M28 slows the loop from 4 to 15 ns} 2440 990 0 0 0.2 0.2 {}
