v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=OP0}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=OP1}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=OP2}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=OP3}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=OP4}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=OP5}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=OP6}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=OP7}
C {devices/ipin.sym} -200 -240 0 0 {name=p9 lab=OP8}
C {devices/ipin.sym} -200 -220 0 0 {name=p10 lab=OP9}
C {devices/ipin.sym} -200 -200 0 0 {name=p11 lab=OP10}
C {devices/ipin.sym} -200 -180 0 0 {name=p12 lab=ON0}
C {devices/ipin.sym} -200 -160 0 0 {name=p13 lab=ON1}
C {devices/ipin.sym} -200 -140 0 0 {name=p14 lab=ON2}
C {devices/ipin.sym} -200 -120 0 0 {name=p15 lab=ON3}
C {devices/ipin.sym} -200 -100 0 0 {name=p16 lab=ON4}
C {devices/ipin.sym} -200 -80 0 0 {name=p17 lab=ON5}
C {devices/ipin.sym} -200 -60 0 0 {name=p18 lab=ON6}
C {devices/ipin.sym} -200 -40 0 0 {name=p19 lab=ON7}
C {devices/ipin.sym} -200 -20 0 0 {name=p20 lab=ON8}
C {devices/ipin.sym} -200 0 0 0 {name=p21 lab=ON9}
C {devices/ipin.sym} -200 20 0 0 {name=p22 lab=ON10}
C {devices/opin.sym} -200 40 0 0 {name=p23 lab=MP0}
C {devices/opin.sym} -200 60 0 0 {name=p24 lab=MP1}
C {devices/opin.sym} -200 80 0 0 {name=p25 lab=MP2}
C {devices/opin.sym} -200 100 0 0 {name=p26 lab=MP3}
C {devices/opin.sym} -200 120 0 0 {name=p27 lab=MP4}
C {devices/opin.sym} -200 140 0 0 {name=p28 lab=MP5}
C {devices/opin.sym} -200 160 0 0 {name=p29 lab=MP6}
C {devices/opin.sym} -200 180 0 0 {name=p30 lab=MP7}
C {devices/opin.sym} -200 200 0 0 {name=p31 lab=MP8}
C {devices/opin.sym} -200 220 0 0 {name=p32 lab=MP9}
C {devices/opin.sym} -200 240 0 0 {name=p33 lab=MN0}
C {devices/opin.sym} -200 260 0 0 {name=p34 lab=MN1}
C {devices/opin.sym} -200 280 0 0 {name=p35 lab=MN2}
C {devices/opin.sym} -200 300 0 0 {name=p36 lab=MN3}
C {devices/opin.sym} -200 320 0 0 {name=p37 lab=MN4}
C {devices/opin.sym} -200 340 0 0 {name=p38 lab=MN5}
C {devices/opin.sym} -200 360 0 0 {name=p39 lab=MN6}
C {devices/opin.sym} -200 380 0 0 {name=p40 lab=MN7}
C {devices/opin.sym} -200 400 0 0 {name=p41 lab=MN8}
C {devices/opin.sym} -200 420 0 0 {name=p42 lab=MN9}
C {devices/iopin.sym} -200 440 0 0 {name=p43 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l1 lab=OP0}
C {devices/lab_pin.sym} 0 30 2 0 {name=l2 lab=MP0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 250 0 0 {name=R2 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 2 0 {name=l4 lab=MP0}
C {devices/lab_pin.sym} 0 280 2 0 {name=l5 lab=OP1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 20 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 250 0 0 0 {name=R3 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -30 2 0 {name=l7 lab=OP1}
C {devices/lab_pin.sym} 250 30 2 0 {name=l8 lab=MP1}
C {devices/lab_pin.sym} 230 0 0 0 {name=l9 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 250 250 0 0 {name=R4 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 220 2 0 {name=l10 lab=MP1}
C {devices/lab_pin.sym} 250 280 2 0 {name=l11 lab=OP2}
C {devices/lab_pin.sym} 230 250 0 0 {name=l12 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 0 0 0 {name=R5 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 2 0 {name=l13 lab=OP2}
C {devices/lab_pin.sym} 500 30 2 0 {name=l14 lab=MP2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l15 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 250 0 0 {name=R6 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 220 2 0 {name=l16 lab=MP2}
C {devices/lab_pin.sym} 500 280 2 0 {name=l17 lab=OP3}
C {devices/lab_pin.sym} 480 250 0 0 {name=l18 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 520 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 0 0 0 {name=R7 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 2 0 {name=l19 lab=OP3}
C {devices/lab_pin.sym} 750 30 2 0 {name=l20 lab=MP3}
C {devices/lab_pin.sym} 730 0 0 0 {name=l21 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 250 0 0 {name=R8 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 220 2 0 {name=l22 lab=MP3}
C {devices/lab_pin.sym} 750 280 2 0 {name=l23 lab=OP4}
C {devices/lab_pin.sym} 730 250 0 0 {name=l24 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 770 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 0 0 0 {name=R9 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 2 0 {name=l25 lab=OP4}
C {devices/lab_pin.sym} 1000 30 2 0 {name=l26 lab=MP4}
C {devices/lab_pin.sym} 980 0 0 0 {name=l27 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 250 0 0 {name=R10 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 220 2 0 {name=l28 lab=MP4}
C {devices/lab_pin.sym} 1000 280 2 0 {name=l29 lab=OP5}
C {devices/lab_pin.sym} 980 250 0 0 {name=l30 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1020 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 0 0 0 {name=R11 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 -30 2 0 {name=l31 lab=OP5}
C {devices/lab_pin.sym} 1250 30 2 0 {name=l32 lab=MP5}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l33 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 250 0 0 {name=R12 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 220 2 0 {name=l34 lab=MP5}
C {devices/lab_pin.sym} 1250 280 2 0 {name=l35 lab=OP6}
C {devices/lab_pin.sym} 1230 250 0 0 {name=l36 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 0 0 0 {name=R13 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 2 0 {name=l37 lab=OP6}
C {devices/lab_pin.sym} 1500 30 2 0 {name=l38 lab=MP6}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l39 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 250 0 0 {name=R14 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 220 2 0 {name=l40 lab=MP6}
C {devices/lab_pin.sym} 1500 280 2 0 {name=l41 lab=OP7}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l42 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1520 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1750 0 0 0 {name=R15 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 -30 2 0 {name=l43 lab=OP7}
C {devices/lab_pin.sym} 1750 30 2 0 {name=l44 lab=MP7}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l45 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1750 250 0 0 {name=R16 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 220 2 0 {name=l46 lab=MP7}
C {devices/lab_pin.sym} 1750 280 2 0 {name=l47 lab=OP8}
C {devices/lab_pin.sym} 1730 250 0 0 {name=l48 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1770 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 0 0 0 {name=R17 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 2 0 {name=l49 lab=OP8}
C {devices/lab_pin.sym} 2000 30 2 0 {name=l50 lab=MP8}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l51 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 2020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 250 0 0 {name=R18 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 220 2 0 {name=l52 lab=MP8}
C {devices/lab_pin.sym} 2000 280 2 0 {name=l53 lab=OP9}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l54 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 2020 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2250 0 0 0 {name=R19 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 -30 2 0 {name=l55 lab=OP9}
C {devices/lab_pin.sym} 2250 30 2 0 {name=l56 lab=MP9}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l57 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 2270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2250 250 0 0 {name=R20 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 220 2 0 {name=l58 lab=MP9}
C {devices/lab_pin.sym} 2250 280 2 0 {name=l59 lab=OP10}
C {devices/lab_pin.sym} 2230 250 0 0 {name=l60 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 2270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=R21 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 2 0 {name=l61 lab=ON0}
C {devices/lab_pin.sym} 0 630 2 0 {name=l62 lab=MN0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l63 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 20 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 850 0 0 {name=R22 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 820 2 0 {name=l64 lab=MN0}
C {devices/lab_pin.sym} 0 880 2 0 {name=l65 lab=ON1}
C {devices/lab_pin.sym} -20 850 0 0 {name=l66 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 20 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 250 600 0 0 {name=R23 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 570 2 0 {name=l67 lab=ON1}
C {devices/lab_pin.sym} 250 630 2 0 {name=l68 lab=MN1}
C {devices/lab_pin.sym} 230 600 0 0 {name=l69 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 270 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 250 850 0 0 {name=R24 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 820 2 0 {name=l70 lab=MN1}
C {devices/lab_pin.sym} 250 880 2 0 {name=l71 lab=ON2}
C {devices/lab_pin.sym} 230 850 0 0 {name=l72 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 270 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 600 0 0 {name=R25 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 570 2 0 {name=l73 lab=ON2}
C {devices/lab_pin.sym} 500 630 2 0 {name=l74 lab=MN2}
C {devices/lab_pin.sym} 480 600 0 0 {name=l75 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 850 0 0 {name=R26 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 820 2 0 {name=l76 lab=MN2}
C {devices/lab_pin.sym} 500 880 2 0 {name=l77 lab=ON3}
C {devices/lab_pin.sym} 480 850 0 0 {name=l78 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 520 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 600 0 0 {name=R27 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 570 2 0 {name=l79 lab=ON3}
C {devices/lab_pin.sym} 750 630 2 0 {name=l80 lab=MN3}
C {devices/lab_pin.sym} 730 600 0 0 {name=l81 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 770 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 850 0 0 {name=R28 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 820 2 0 {name=l82 lab=MN3}
C {devices/lab_pin.sym} 750 880 2 0 {name=l83 lab=ON4}
C {devices/lab_pin.sym} 730 850 0 0 {name=l84 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 770 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 600 0 0 {name=R29 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 2 0 {name=l85 lab=ON4}
C {devices/lab_pin.sym} 1000 630 2 0 {name=l86 lab=MN4}
C {devices/lab_pin.sym} 980 600 0 0 {name=l87 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 850 0 0 {name=R30 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 820 2 0 {name=l88 lab=MN4}
C {devices/lab_pin.sym} 1000 880 2 0 {name=l89 lab=ON5}
C {devices/lab_pin.sym} 980 850 0 0 {name=l90 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1020 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 600 0 0 {name=R31 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 570 2 0 {name=l91 lab=ON5}
C {devices/lab_pin.sym} 1250 630 2 0 {name=l92 lab=MN5}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l93 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1270 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 850 0 0 {name=R32 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 820 2 0 {name=l94 lab=MN5}
C {devices/lab_pin.sym} 1250 880 2 0 {name=l95 lab=ON6}
C {devices/lab_pin.sym} 1230 850 0 0 {name=l96 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1270 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 600 0 0 {name=R33 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 2 0 {name=l97 lab=ON6}
C {devices/lab_pin.sym} 1500 630 2 0 {name=l98 lab=MN6}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l99 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 850 0 0 {name=R34 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 820 2 0 {name=l100 lab=MN6}
C {devices/lab_pin.sym} 1500 880 2 0 {name=l101 lab=ON7}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l102 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1520 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1750 600 0 0 {name=R35 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 570 2 0 {name=l103 lab=ON7}
C {devices/lab_pin.sym} 1750 630 2 0 {name=l104 lab=MN7}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l105 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1770 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1750 850 0 0 {name=R36 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 820 2 0 {name=l106 lab=MN7}
C {devices/lab_pin.sym} 1750 880 2 0 {name=l107 lab=ON8}
C {devices/lab_pin.sym} 1730 850 0 0 {name=l108 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 1770 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 600 0 0 {name=R37 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 2 0 {name=l109 lab=ON8}
C {devices/lab_pin.sym} 2000 630 2 0 {name=l110 lab=MN8}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l111 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 2020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 850 0 0 {name=R38 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 820 2 0 {name=l112 lab=MN8}
C {devices/lab_pin.sym} 2000 880 2 0 {name=l113 lab=ON9}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l114 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 2020 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2250 600 0 0 {name=R39 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 570 2 0 {name=l115 lab=ON9}
C {devices/lab_pin.sym} 2250 630 2 0 {name=l116 lab=MN9}
C {devices/lab_pin.sym} 2230 600 0 0 {name=l117 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 2270 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2250 850 0 0 {name=R40 L=8.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 820 2 0 {name=l118 lab=MN9}
C {devices/lab_pin.sym} 2250 880 2 0 {name=l119 lab=ON10}
C {devices/lab_pin.sym} 2230 850 0 0 {name=l120 lab=VSSA}
T {W=0.69 L=8.4: equal to the load. Averages offsets by 1.6, a lower value pulls the end thresholds in} 2270 890 0 0 0.2 0.2 {}
