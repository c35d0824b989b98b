Gunsol comparator: resolve time and T window in the array, clocked through clkgen

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm = {vdd - 0.42}
.param small = 5m
.param large = 0.8
.param period = 5n
.param first_edge = 1n

* Supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* CLK at the macro input
vclk clk_source 0 pulse(0 {vddd} {first_edge} 100p 100p {period/2 - 100p} {period})
rclk clk_source clk 50

xclkgen clk vdda clkc vdda 0 gunsol_clkgen

* Comparator 8 input, one decision a cycle, changed in the reset phase
.param change = {first_edge + 3.5n}
vdiff diff 0 pwl(0 {-small}
+ {change + 0*period} {-small} {change + 0*period + 100p} {small}
+ {change + 1*period} {small} {change + 1*period + 100p} {-small}
+ {change + 2*period} {-small} {change + 2*period + 100p} {large}
+ {change + 3*period} {large} {change + 3*period + 100p} {-large}
+ {change + 4*period} {-large} {change + 4*period + 100p} {large})
bpos pos_source 0 v = {vcm} + 0.5 * v(diff)
bneg neg_source 0 v = {vcm} - 0.5 * v(diff)
rpos pos_source cp8 100
rneg neg_source cn8 100

* Other comparators at a fixed 25 mV either way, for a realistic CLKC load
vother_high other_high 0 {vcm + 12.5m}
vother_low other_low 0 {vcm - 12.5m}
rcp1 other_high cp1 100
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
rcn1 other_low cn1 100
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

* T routes to the encoder's capture flops, an estimate until the macro is drawn
.param route_um = 40
.include $ROOT/benches/t_routes.spice

.save clk clkc d8
.tran 2p 27n 0 10p

* CLK to CLKC, both edges
.meas tran clk_rise when v(clk)='vddd/2' rise=2
.meas tran clkc_rise when v(clkc)='vdd/2' rise=2
.meas tran clk_fall when v(clk)='vddd/2' fall=2
.meas tran clkc_fall when v(clkc)='vdd/2' fall=2
.meas tran clkc_rise_20 when v(clkc)='0.2*vdd' rise=2
.meas tran clkc_rise_80 when v(clkc)='0.8*vdd' rise=2
.meas tran clkc_fall_80 when v(clkc)='0.8*vdd' fall=2
.meas tran clkc_fall_20 when v(clkc)='0.2*vdd' fall=2
.meas tran clk_to_clkc_ps param='max(clkc_rise - clk_rise, clkc_fall - clk_fall) * 1e12'
.meas tran clkc_edge_ps param='max(clkc_rise_80 - clkc_rise_20, clkc_fall_20 - clkc_fall_80) * 1e12'

* +5 mV after -5 mV in cycle 2, -5 mV after +5 mV in cycle 3
.meas tran clk_2 when v(clk)='vddd/2' rise=2
.meas tran clkc_2 when v(clkc)='vdd/2' rise=2
.meas tran valid_2 when v(d8)='0.8*vddd' rise=1 td='first_edge + 1*period'
.meas tran middle_2 when v(d8)='vddd/2' rise=1 td='first_edge + 1*period'
.meas tran clk_3 when v(clk)='vddd/2' rise=3
.meas tran clkc_3 when v(clkc)='vdd/2' rise=3
.meas tran valid_3 when v(d8)='0.2*vddd' fall=1 td='first_edge + 2*period'
.meas tran middle_3 when v(d8)='vddd/2' fall=1 td='first_edge + 2*period'
.meas tran resolve_ns param='max(valid_2 - clkc_2, valid_3 - clkc_3) * 1e9'
.meas tran t_late_ns param='max(middle_2 - clk_2, middle_3 - clk_3) * 1e9'

* Full swing in cycles 4 and 5
.meas tran clk_4 when v(clk)='vddd/2' rise=4
.meas tran middle_4 when v(d8)='vddd/2' rise=1 td='first_edge + 3*period'
.meas tran clk_5 when v(clk)='vddd/2' rise=5
.meas tran middle_5 when v(d8)='vddd/2' fall=1 td='first_edge + 4*period'
.meas tran t_early_ns param='min(middle_4 - clk_4, middle_5 - clk_5) * 1e9'

* T edge at the capture flop, 20 to 80% of VDDD: the slower one at 5 mV for the SDC's maximum input
* transition, the faster one at full swing for its minimum
.meas tran rise_20 when v(d8)='0.2*vddd' rise=1 td='first_edge + 1*period'
.meas tran fall_80 when v(d8)='0.8*vddd' fall=1 td='first_edge + 2*period'
.meas tran fall_20 when v(d8)='0.2*vddd' fall=1 td='first_edge + 2*period'
.meas tran t_edge_ns param='max(valid_2 - rise_20, fall_20 - fall_80) * 1e9'
.meas tran swing_rise_20 when v(d8)='0.2*vddd' rise=1 td='first_edge + 3*period'
.meas tran swing_rise_80 when v(d8)='0.8*vddd' rise=1 td='first_edge + 3*period'
.meas tran swing_fall_80 when v(d8)='0.8*vddd' fall=1 td='first_edge + 4*period'
.meas tran swing_fall_20 when v(d8)='0.2*vddd' fall=1 td='first_edge + 4*period'
.meas tran t_edge_fast_ns param='min(swing_rise_80 - swing_rise_20, swing_fall_20 - swing_fall_80) * 1e9'

.end
