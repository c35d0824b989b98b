Gunsol comparator array alone: resolve time of comparators 8 and 1 at 5 mV, extracted
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm = {vdd - 0.42}
.param small = 5m
.param other = 25m
.param period = 5n
.param first_edge = 1n

* CLKC ramp of the source, 0 to 100%. With the 50 Ohm and the array's load it gives the
* 20-80% edge that gunsol_clkgen drives into the array (comparator bench, extracted array):
* 65 ps at ss_cold, 46 ps at tt and 42 ps at ff_hot. The corner is told by VDDA.
.param clkc_ramp = {vdd < 1.7 ? 106p : vdd < 1.9 ? 75p : 67p}

* Supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* CLKC through 50 Ohm, and the encoder clock 150 ps ahead of it as at the macro
vclkc clkc_source 0 pulse(0 {vdd} {first_edge} {clkc_ramp} {clkc_ramp} {period/2 - clkc_ramp} {period})
rclkc clkc_source clkc 50
vclk clk_source 0 pulse(0 {vddd} {first_edge - 150p} 100p 100p {period/2 - 100p} {period})
rclk clk_source clk 50

* Comparators 8 and 1 at 5 mV, opposite in sign, each changed in the reset phase
.param change = {first_edge + 3.5n}
vdiff diff 0 pwl(0 {-small}
+ {change + 0*period} {-small} {change + 0*period + 100p} {small}
+ {change + 1*period} {small} {change + 1*period + 100p} {-small})
bpos pos_source 0 v = {vcm} + 0.5 * v(diff)
bneg neg_source 0 v = {vcm} - 0.5 * v(diff)
rcp8 pos_source cp8 100
rcn8 neg_source cn8 100
rcp1 neg_source cp1 100
rcn1 pos_source cn1 100

* The others at 25 mV, positive below comparator 8 and negative above it
vother_high other_high 0 {vcm + other / 2}
vother_low other_low 0 {vcm - other / 2}
rcp2 other_high cp2 100
rcp3 other_high cp3 100
rcp4 other_high cp4 100
rcp5 other_high cp5 100
rcp6 other_high cp6 100
rcp7 other_high cp7 100
rcp9 other_low cp9 100
rcp10 other_low cp10 100
rcp11 other_low cp11 100
rcp12 other_low cp12 100
rcp13 other_low cp13 100
rcp14 other_low cp14 100
rcp15 other_low cp15 100
rcn2 other_low cn2 100
rcn3 other_low cn3 100
rcn4 other_low cn4 100
rcn5 other_low cn5 100
rcn6 other_low cn6 100
rcn7 other_low cn7 100
rcn9 other_high cn9 100
rcn10 other_high cn10 100
rcn11 other_high cn11 100
rcn12 other_high cn12 100
rcn13 other_high cn13 100
rcn14 other_high cn14 100
rcn15 other_high cn15 100

xarray cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15 clkc
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda 0 vddd 0 gunsol_comparator_array

* Encoder input flip-flops
xcapture1 clk t1 0 0 vddd vddd q1 sky130_fd_sc_hd__dfxtp_1
xcapture2 clk t2 0 0 vddd vddd q2 sky130_fd_sc_hd__dfxtp_1
xcapture3 clk t3 0 0 vddd vddd q3 sky130_fd_sc_hd__dfxtp_1
xcapture4 clk t4 0 0 vddd vddd q4 sky130_fd_sc_hd__dfxtp_1
xcapture5 clk t5 0 0 vddd vddd q5 sky130_fd_sc_hd__dfxtp_1
xcapture6 clk t6 0 0 vddd vddd q6 sky130_fd_sc_hd__dfxtp_1
xcapture7 clk t7 0 0 vddd vddd q7 sky130_fd_sc_hd__dfxtp_1
xcapture8 clk t8 0 0 vddd vddd q8 sky130_fd_sc_hd__dfxtp_1
xcapture9 clk t9 0 0 vddd vddd q9 sky130_fd_sc_hd__dfxtp_1
xcapture10 clk t10 0 0 vddd vddd q10 sky130_fd_sc_hd__dfxtp_1
xcapture11 clk t11 0 0 vddd vddd q11 sky130_fd_sc_hd__dfxtp_1
xcapture12 clk t12 0 0 vddd vddd q12 sky130_fd_sc_hd__dfxtp_1
xcapture13 clk t13 0 0 vddd vddd q13 sky130_fd_sc_hd__dfxtp_1
xcapture14 clk t14 0 0 vddd vddd q14 sky130_fd_sc_hd__dfxtp_1
xcapture15 clk t15 0 0 vddd vddd q15 sky130_fd_sc_hd__dfxtp_1

.save clkc t1 t8
.tran 2p 14n 0 10p

* CLKC edge at the array
.meas tran clkc_rise_20 when v(clkc)='0.2*vdd' rise=2
.meas tran clkc_rise_80 when v(clkc)='0.8*vdd' rise=2
.meas tran clkc_edge_ps param='(clkc_rise_80 - clkc_rise_20) * 1e12'

* Comparator 8 rises at edge 2 and falls at edge 3, comparator 1 the other way
.meas tran clkc_2 when v(clkc)='vdd/2' rise=2
.meas tran clkc_3 when v(clkc)='vdd/2' rise=3
.meas tran middle_valid_2 when v(t8)='0.8*vddd' rise=1 td='first_edge + 1*period'
.meas tran middle_valid_3 when v(t8)='0.2*vddd' fall=1 td='first_edge + 2*period'
.meas tran end_valid_2 when v(t1)='0.2*vddd' fall=1 td='first_edge + 1*period'
.meas tran end_valid_3 when v(t1)='0.8*vddd' rise=1 td='first_edge + 2*period'
.meas tran resolve_middle_ns param='max(middle_valid_2 - clkc_2, middle_valid_3 - clkc_3) * 1e9'
.meas tran resolve_end_ns param='max(end_valid_2 - clkc_2, end_valid_3 - clkc_3) * 1e9'
.meas tran resolve_ns param='max(resolve_middle_ns, resolve_end_ns)'

.end
