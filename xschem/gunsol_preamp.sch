v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=RP}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=RN}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=NBIAS}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -200 -280 0 0 {name=p7 lab=OUTN}
C {devices/iopin.sym} -200 -260 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -200 -240 0 0 {name=p9 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=48 nf=8 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 lab=TAILA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSSA}
T {lvt W=48 L=0.5: low Vgs keeps 50 mV of tail headroom at ss_cold, VCM 1.05 V. Area for offset} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.5 W=48 nf=8 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 420 30 2 0 {name=l6 lab=TAILA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=RP}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=VSSA}
T {lvt W=48 L=0.5: low Vgs keeps 50 mV of tail headroom at ss_cold, VCM 1.05 V. Area for offset} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=0.5 W=48 nf=8 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 lab=OUTN}
C {devices/lab_pin.sym} 820 30 2 0 {name=l10 lab=TAILB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=RN}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=VSSA}
T {lvt W=48 L=0.5: low Vgs keeps 50 mV of tail headroom at ss_cold, VCM 1.05 V. Area for offset} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=0.5 W=48 nf=8 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l14 lab=TAILB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=VSSA}
T {lvt W=48 L=0.5: low Vgs keeps 50 mV of tail headroom at ss_cold, VCM 1.05 V. Area for offset} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M5 L=0.5 W=4 nf=2 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 2 0 {name=l17 lab=TAILA}
C {devices/lab_pin.sym} 220 280 2 0 {name=l18 lab=VSSA}
C {devices/lab_pin.sym} 180 250 0 0 {name=l19 lab=NBIAS}
C {devices/lab_pin.sym} 220 250 2 0 {name=l20 lab=VSSA}
T {W=4 L=0.5: 75 uA, four times the NBIAS diode; L for leakage at ff_hot} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M6 L=0.5 W=4 nf=2 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 2 0 {name=l21 lab=TAILB}
C {devices/lab_pin.sym} 1020 280 2 0 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 980 250 0 0 {name=l23 lab=NBIAS}
C {devices/lab_pin.sym} 1020 250 2 0 {name=l24 lab=VSSA}
T {W=4 L=0.5: 75 uA, four times the NBIAS diode; L for leakage at ff_hot} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -300 0 0 {name=R1 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -330 2 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 400 -270 2 0 {name=l26 lab=OUTP}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l27 lab=VSSA}
T {W=0.69 L=8.4: 4.5 kOhm for 9 dB at tt. Same type as the bias resistor, so gm x RL tracks} 420 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -300 0 0 {name=R2 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -330 2 0 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 800 -270 2 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l30 lab=VSSA}
T {W=0.69 L=8.4: 4.5 kOhm for 9 dB at tt. Same type as the bias resistor, so gm x RL tracks} 820 -260 0 0 0.2 0.2 {}
