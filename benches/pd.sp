* Gunsol power-down: VDDA and REFP currents after an entry from conversion, CLK running
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

* 30 cycles of conversion, then PD asserted in the middle of CLK high. The post script averages
* two windows of 128 cycles, the first starting 128 cycles after the entry. 128 cycles hold exactly
* 62 periods of the sine, whose coupling into the supplies would otherwise move each window.
.param entry = {t0 + 30.25u / fclk_mhz}
VSIN vin 0 SIN(0 0.38 96.875meg)
VPD pd_src 0 PWL(0 0 {entry - 50p} 0 {entry + 50p} {vddd})

.csparam record_start = {entry - 5n}
.csparam stop = {entry + 385u / fclk_mhz}

.control
save v(clk) v(pd) i(VDDA) i(VREFP)
tran 100p $&stop $&record_start 100p

* Currents drawn from the VDDA and REFP sources
let clk = v(clk)
let pd = v(pd)
let vdda_current = -i(VDDA)
let refp_current = -i(VREFP)
set wr_singlescale
set wr_vecnames
wrdata pd.txt clk pd vdda_current refp_current
quit
.endc
.end
