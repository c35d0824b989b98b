Gunsol comparator array alone: resolve time of comparators 8, 1 and 15 at 5 mV, extracted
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

* Comparators 8, 1 and 15 at 5 mV, 1 and 15 opposite in sign to 8, each changed in the reset phase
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
rcp15 neg_source cp15 100
rcn15 pos_source cn15 100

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

xarray cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15 clkc
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda 0 vddd 0 gunsol_comparator_array

* T routes to the encoder's capture flops, an estimate until the macro is drawn
.param route_um = 40
.include $ROOT/benches/t_routes.spice

.save clkc d1 d8 d15
.tran 2p 14n 0 10p

* CLKC edge at the array
.meas tran clkc_rise_20 when v(clkc)='0.2*vdd' rise=2
.meas tran clkc_rise_80 when v(clkc)='0.8*vdd' rise=2
.meas tran clkc_edge_ps param='(clkc_rise_80 - clkc_rise_20) * 1e12'

* Comparator 8 rises at edge 2 and falls at edge 3, comparators 1 and 15 the other way, each
* read at its capture flop
.meas tran clkc_2 when v(clkc)='vdd/2' rise=2
.meas tran clkc_3 when v(clkc)='vdd/2' rise=3
.meas tran middle_valid_2 when v(d8)='0.8*vddd' rise=1 td='first_edge + 1*period'
.meas tran middle_valid_3 when v(d8)='0.2*vddd' fall=1 td='first_edge + 2*period'
.meas tran end_valid_2 when v(d1)='0.2*vddd' fall=1 td='first_edge + 1*period'
.meas tran end_valid_3 when v(d1)='0.8*vddd' rise=1 td='first_edge + 2*period'
.meas tran far_valid_2 when v(d15)='0.2*vddd' fall=1 td='first_edge + 1*period'
.meas tran far_valid_3 when v(d15)='0.8*vddd' rise=1 td='first_edge + 2*period'
.meas tran resolve_middle_ns param='max(middle_valid_2 - clkc_2, middle_valid_3 - clkc_3) * 1e9'
.meas tran resolve_end_ns param='max(end_valid_2 - clkc_2, end_valid_3 - clkc_3) * 1e9'
.meas tran resolve_far_ns param='max(far_valid_2 - clkc_2, far_valid_3 - clkc_3) * 1e9'
.meas tran resolve_ns param='max(resolve_middle_ns, max(resolve_end_ns, resolve_far_ns))'

* T edge at the capture flop, 20 to 80% of VDDD, the slower of the two
.meas tran middle_rise_20 when v(d8)='0.2*vddd' rise=1 td='first_edge + 1*period'
.meas tran middle_fall_20 when v(d8)='0.2*vddd' fall=1 td='first_edge + 2*period'
.meas tran middle_fall_80 when v(d8)='0.8*vddd' fall=1 td='first_edge + 2*period'
.meas tran t_edge_ns param='max(middle_valid_2 - middle_rise_20, middle_fall_20 - middle_fall_80) * 1e9'

.end
