v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=REFP}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=REFN}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=PDA}
C {devices/opin.sym} -200 -340 0 0 {name=p4 lab=R0}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=R1}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=R2}
C {devices/opin.sym} -200 -280 0 0 {name=p7 lab=R3}
C {devices/opin.sym} -200 -260 0 0 {name=p8 lab=R4}
C {devices/opin.sym} -200 -240 0 0 {name=p9 lab=R5}
C {devices/opin.sym} -200 -220 0 0 {name=p10 lab=R6}
C {devices/opin.sym} -200 -200 0 0 {name=p11 lab=R7}
C {devices/opin.sym} -200 -180 0 0 {name=p12 lab=R8}
C {devices/opin.sym} -200 -160 0 0 {name=p13 lab=R9}
C {devices/opin.sym} -200 -140 0 0 {name=p14 lab=R10}
C {devices/iopin.sym} -200 -120 0 0 {name=p15 lab=VDDA}
C {devices/iopin.sym} -200 -100 0 0 {name=p16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=480 nf=48 ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}" as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}" pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}" ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}" nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=R10}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 lab=REFP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=PDA}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=REFP}
T {W=480 nf=48: 19 Ohm at ss_cold with Vgs -1.3 V, for a span of 0.99. Minimum L, because in power-down the gate sits 0.6 V above REFP} 60 40 0 0 0.2 0.2 {}
T {n-well on REFP: on VDDA the drain junction would conduct from the reference whenever VDDA ramps or dips below REFP} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=R10 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 2 0 {name=l5 lab=R10}
C {devices/lab_pin.sym} 0 230 2 0 {name=l6 lab=R9}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=VSSA}
T {W=2.85 L=3.12: 500 Ohm, 50 mV at 100 uA. Wide poly for matching} 20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 200 0 0 {name=R9 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 2 0 {name=l8 lab=R9}
C {devices/lab_pin.sym} 300 230 2 0 {name=l9 lab=R8}
C {devices/lab_pin.sym} 280 200 0 0 {name=l10 lab=VSSA}
T {W=2.85 L=3.12: 500 Ohm, 50 mV at 100 uA. Wide poly for matching} 320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 200 0 0 {name=R8 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 2 0 {name=l11 lab=R8}
C {devices/lab_pin.sym} 600 230 2 0 {name=l12 lab=R7}
C {devices/lab_pin.sym} 580 200 0 0 {name=l13 lab=VSSA}
T {W=2.85 L=3.12: 500 Ohm, 50 mV at 100 uA. Wide poly for matching} 620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 200 0 0 {name=R7 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 2 0 {name=l14 lab=R7}
C {devices/lab_pin.sym} 900 230 2 0 {name=l15 lab=R6}
C {devices/lab_pin.sym} 880 200 0 0 {name=l16 lab=VSSA}
T {W=2.85 L=3.12: 500 Ohm, 50 mV at 100 uA. Wide poly for matching} 920 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 200 0 0 {name=R6 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 2 0 {name=l17 lab=R6}
C {devices/lab_pin.sym} 1200 230 2 0 {name=l18 lab=R5}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l19 lab=VSSA}
T {W=2.85 L=3.12: 500 Ohm, 50 mV at 100 uA. Wide poly for matching} 1220 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 400 0 0 {name=R5 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 2 0 {name=l20 lab=R5}
C {devices/lab_pin.sym} 0 430 2 0 {name=l21 lab=R4}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=VSSA}
T {W=2.85 L=3.12: 500 Ohm, 50 mV at 100 uA. Wide poly for matching} 20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 400 0 0 {name=R4 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 2 0 {name=l23 lab=R4}
C {devices/lab_pin.sym} 300 430 2 0 {name=l24 lab=R3}
C {devices/lab_pin.sym} 280 400 0 0 {name=l25 lab=VSSA}
T {W=2.85 L=3.12: 500 Ohm, 50 mV at 100 uA. Wide poly for matching} 320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 400 0 0 {name=R3 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 2 0 {name=l26 lab=R3}
C {devices/lab_pin.sym} 600 430 2 0 {name=l27 lab=R2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l28 lab=VSSA}
T {W=2.85 L=3.12: 500 Ohm, 50 mV at 100 uA. Wide poly for matching} 620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 400 0 0 {name=R2 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 2 0 {name=l29 lab=R2}
C {devices/lab_pin.sym} 900 430 2 0 {name=l30 lab=R1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l31 lab=VSSA}
T {W=2.85 L=3.12: 500 Ohm, 50 mV at 100 uA. Wide poly for matching} 920 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 400 0 0 {name=R1 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 370 2 0 {name=l32 lab=R1}
C {devices/lab_pin.sym} 1200 430 2 0 {name=l33 lab=REFN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 lab=VSSA}
T {W=2.85 L=3.12: 500 Ohm, 50 mV at 100 uA. Wide poly for matching} 1220 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 400 0 0 {name=R11 L=3.12 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 370 2 0 {name=l35 lab=REFN}
C {devices/lab_pin.sym} 1500 430 2 0 {name=l36 lab=R0}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l37 lab=VSSA}
T {W=2.85 L=3.12: R0 sense line, carries gate current only. Segment size, so it is the end dummy too} 1520 440 0 0 0.2 0.2 {}
