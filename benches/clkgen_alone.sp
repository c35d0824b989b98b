Gunsol clkgen alone: CLK to CLKC delay and CLKC edge into the extracted comparator array
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/layout/gunsol_comparator_array_extracted.spice

.param vcm = {vdd - 0.42}
.param period = 5n
.param first_edge = 1n

* Supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* CLK at the macro input, PDA_B held high
vclk clk_source 0 pulse(0 {vddd} {first_edge} 100p 100p {period/2 - 100p} {period})
rclk clk_source clk 50
vpda_b pda_b_source 0 {vdd}
rpda_b pda_b_source pda_b 50

xclkgen clk pda_b clkc vdda 0 gunsol_clkgen

* Feed along the clock channel to the array's root
cfeed clkc 0 20f

* Comparators 1 to 8 at +12.5 mV, 9 to 15 at -12.5 mV
vhigh high 0 {vcm + 6.25m}
vlow low 0 {vcm - 6.25m}
rcp1 high cp1 100
rcp2 high cp2 100
rcp3 high cp3 100
rcp4 high cp4 100
rcp5 high cp5 100
rcp6 high cp6 100
rcp7 high cp7 100
rcp8 high cp8 100
rcp9 low cp9 100
rcp10 low cp10 100
rcp11 low cp11 100
rcp12 low cp12 100
rcp13 low cp13 100
rcp14 low cp14 100
rcp15 low cp15 100
rcn1 low cn1 100
rcn2 low cn2 100
rcn3 low cn3 100
rcn4 low cn4 100
rcn5 low cn5 100
rcn6 low cn6 100
rcn7 low cn7 100
rcn8 low cn8 100
rcn9 high cn9 100
rcn10 high cn10 100
rcn11 high cn11 100
rcn12 high cn12 100
rcn13 high cn13 100
rcn14 high cn14 100
rcn15 high cn15 100

xarray cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15 clkc
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda 0 vddd 0 gunsol_comparator_array

* T routes to the encoder's capture flops, as in the comparator bench
.param route_um = 40
.subckt t_route near far
rwire near far {0.893 * route_um}
cnear near 0 {0.086e-15 * route_um}
cfar far 0 {0.086e-15 * route_um}
.ends t_route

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

.csparam vdda_level = {vdd}
.csparam vddd_level = {vddd}

.control
save v(clk) v(clkc)
tran 2p 19n 0 10p

* Fourth rising and falling edges. A measure that is not found leaves its 1 s placeholder, which
* fails both rows.
let clk_rise = 0
let clk_fall = 0
let clkc_rise = 1
let clkc_fall = 1
let clkc_rise_20 = 0
let clkc_rise_80 = 1
let clkc_fall_80 = 0
let clkc_fall_20 = 1
let half_vddd = vddd_level / 2
meas tran clk_rise when v(clk)=$&half_vddd rise=4
meas tran clk_fall when v(clk)=$&half_vddd fall=4
let level = vdda_level / 2
meas tran clkc_rise when v(clkc)=$&level rise=4
meas tran clkc_fall when v(clkc)=$&level fall=4
let level = 0.2 * vdda_level
meas tran clkc_rise_20 when v(clkc)=$&level rise=4
meas tran clkc_fall_20 when v(clkc)=$&level fall=4
let level = 0.8 * vdda_level
meas tran clkc_rise_80 when v(clkc)=$&level rise=4
meas tran clkc_fall_80 when v(clkc)=$&level fall=4

let clk_to_clkc_ps = 1e12 * max(clkc_rise - clk_rise, clkc_fall - clk_fall)
let clkc_edge_ps = 1e12 * max(clkc_rise_80 - clkc_rise_20, clkc_fall_20 - clkc_fall_80)
echo "clk_to_clkc_ps = $&clk_to_clkc_ps"
echo "clkc_edge_ps = $&clkc_edge_ps"
.endc
.end
