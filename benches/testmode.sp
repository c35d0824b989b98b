* Gunsol test mode: three frames of the raw thermometer word on TEST_SDO at the centre of code 9
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

* TEST_EN rises 2 ns after the third CLK edge, so edge 0 of the frame count is the fourth
.param test_en_at = {t0 + 12n}

BVIN vin 0 V = 0.075
VPD pd_src 0 0

.csparam record_start = {t0 - 0.5u / fclk_mhz}
.csparam stop = {t0 + 55u / fclk_mhz}

.control
save v(clk) v(vin) v(test_en) v(test_sdo)
tran 20p $&stop $&record_start 100p
linearize v(clk) v(vin) v(test_en) v(test_sdo)
let clk = v(clk)
let vin = v(vin)
let test_en = v(test_en)
let test_sdo = v(test_sdo)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt clk vin test_en test_sdo
quit
.endc
.end
