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

* T routes to the encoder's capture flops, an estimate until the macro is drawn
.param route_um = 40
.include $ROOT/benches/t_routes.spice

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
