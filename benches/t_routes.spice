* Routes from the comparator array's T pins to the encoder's capture flops, for the benches that
* load the array as the encoder will. This is an estimate until the macro is drawn. The floorplan
* puts the encoder directly above the array with its T pins at the array's pitch, a 10 um channel
* between them, and the routed encoder's longest T net is 16.3 um, so the benches set route_um to
* 40 um of the flow's metal 1 (0.172 fF and 0.893 Ohm an um, the worst of its lower metals).
.subckt t_route near far
rwire near far {0.893 * route_um}
cnear near 0 {0.086e-15 * route_um}
cfar far 0 {0.086e-15 * route_um}
.ends t_route

* Encoder input flip-flops at the far end of each route
xroute1 t1 d1 t_route
xcapture1 clk d1 0 0 vddd vddd q1 sky130_fd_sc_hd__dfxtp_1
xroute2 t2 d2 t_route
xcapture2 clk d2 0 0 vddd vddd q2 sky130_fd_sc_hd__dfxtp_1
xroute3 t3 d3 t_route
xcapture3 clk d3 0 0 vddd vddd q3 sky130_fd_sc_hd__dfxtp_1
xroute4 t4 d4 t_route
xcapture4 clk d4 0 0 vddd vddd q4 sky130_fd_sc_hd__dfxtp_1
xroute5 t5 d5 t_route
xcapture5 clk d5 0 0 vddd vddd q5 sky130_fd_sc_hd__dfxtp_1
xroute6 t6 d6 t_route
xcapture6 clk d6 0 0 vddd vddd q6 sky130_fd_sc_hd__dfxtp_1
xroute7 t7 d7 t_route
xcapture7 clk d7 0 0 vddd vddd q7 sky130_fd_sc_hd__dfxtp_1
xroute8 t8 d8 t_route
xcapture8 clk d8 0 0 vddd vddd q8 sky130_fd_sc_hd__dfxtp_1
xroute9 t9 d9 t_route
xcapture9 clk d9 0 0 vddd vddd q9 sky130_fd_sc_hd__dfxtp_1
xroute10 t10 d10 t_route
xcapture10 clk d10 0 0 vddd vddd q10 sky130_fd_sc_hd__dfxtp_1
xroute11 t11 d11 t_route
xcapture11 clk d11 0 0 vddd vddd q11 sky130_fd_sc_hd__dfxtp_1
xroute12 t12 d12 t_route
xcapture12 clk d12 0 0 vddd vddd q12 sky130_fd_sc_hd__dfxtp_1
xroute13 t13 d13 t_route
xcapture13 clk d13 0 0 vddd vddd q13 sky130_fd_sc_hd__dfxtp_1
xroute14 t14 d14 t_route
xcapture14 clk d14 0 0 vddd vddd q14 sky130_fd_sc_hd__dfxtp_1
xroute15 t15 d15 t_route
xcapture15 clk d15 0 0 vddd vddd q15 sky130_fd_sc_hd__dfxtp_1
