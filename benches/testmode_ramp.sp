* Gunsol test mode on a slow ramp through trip points 5 and 6, frames on TEST_SDO and codes on D
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

.param frames = 82
.param ramp_start = -0.175
.param ramp_step = 2m

* TEST_EN rises 2 ns after edge 20, well after the bias has settled, so edge 0 of the frame
* count is edge 21. The input moves ramp_step every 16 cycles and reads ramp_start at edge 0.
.param test_en_at = {t0 + 20u / fclk_mhz + 2n}
.param edge_zero = {t0 + 21u / fclk_mhz}
BVIN vin 0 V = {ramp_start} + {ramp_step * fclk_mhz * 1e6 / 16} * (time - {edge_zero})
VPD pd_src 0 0

.csparam record_start = {edge_zero - 0.5u / fclk_mhz}
.param readout_cycles = {frames * 16 + 3}
.csparam stop = {edge_zero + readout_cycles * 1u / fclk_mhz}

.control
save v(clk) v(vin) v(test_en) v(test_sdo) v(d3) v(d2) v(d1) v(d0)
tran 100p $&stop $&record_start 100p
linearize v(clk) v(vin) v(test_en) v(test_sdo) v(d3) v(d2) v(d1) v(d0)
let clk = v(clk)
let vin = v(vin)
let test_en = v(test_en)
let test_sdo = v(test_sdo)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
set wr_singlescale
set wr_vecnames
wrdata testmode_ramp.txt clk vin test_en test_sdo d3 d2 d1 d0
quit
.endc
.end
