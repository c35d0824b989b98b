* Gunsol sine: 96.875 MHz at 0.95 of full scale, 64 codes, and the VDDA power over 100 cycles
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

VSIN vin 0 SIN(0 0.38 96.875meg)
VPD pd_src 0 0

.csparam record_start = {t0 - 0.5u / fclk_mhz}
.csparam power_start = {t0 + 5u / fclk_mhz}
.csparam power_stop = {t0 + 105u / fclk_mhz}
.csparam stop = {t0 + 106u / fclk_mhz}

.control
save v(clk) v(vin) v(d3) v(d2) v(d1) v(d0) v(vdda) i(VDDA) i(VREFP)
* The sine crosses comparator 9's threshold 1.5 mV from two of its samples, where it slews 6.5 ps
* a millivolt, so a 50 or 100 ps maximum step moves those two codes. This bench keeps 20 ps.
tran 20p $&stop $&record_start 20p

* VDDA power over 100 cycles
meas tran idda avg i(VDDA) from=$&power_start to=$&power_stop
meas tran vdda_level avg v(vdda) from=$&power_start to=$&power_stop
let p_vdda_mw = -idda * vdda_level * 1000
echo "p_vdda_mw = $&p_vdda_mw"

* Reference current out of REFP, which the datasheet gives apart from VDDA
meas tran irefp avg i(VREFP) from=$&power_start to=$&power_stop
let iref_ua = -irefp * 1e6
echo "iref_ua = $&iref_ua"

linearize v(clk) v(vin) v(d3) v(d2) v(d1) v(d0)
let clk = v(clk)
let vin = v(vin)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
set wr_singlescale
set wr_vecnames
wrdata sine.txt clk vin d3 d2 d1 d0
quit
.endc
.end
