* Gunsol codes: five conversions at each of the 16 code centres
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

* Code k centre for five cycles, each step a 100 ps ramp halfway between two sampling edges
BSTEP step 0 V = (time - {t0} + {0.5u / fclk_mhz}) * {fclk_mhz / 5u}
BVIN vin 0 V = -0.375 + 0.05 * min(15, max(0, floor(v(step)) - 1 + min(1, (v(step) - floor(v(step))) * {5u / fclk_mhz} / 100p)))
VPD pd_src 0 0

.csparam record_start = {t0 - 0.5u / fclk_mhz}
.csparam last_sample = {t0 + 80u / fclk_mhz}
.csparam stop = {t0 + 85u / fclk_mhz}

.control
save v(clk) v(vin) v(d3) v(d2) v(d1) v(d0) v(xadc.xcore.xfront.r10) v(xadc.xcore.xfront.r0) v(refp_src) v(refn_src)
tran 20p $&stop $&record_start 100p

* Ladder span against the reference sources, before their 10 Ohm
meas tran ladder_top avg v(xadc.xcore.xfront.r10) from=$&record_start to=$&last_sample
meas tran ladder_bottom avg v(xadc.xcore.xfront.r0) from=$&record_start to=$&last_sample
meas tran reference_top avg v(refp_src) from=$&record_start to=$&last_sample
meas tran reference_bottom avg v(refn_src) from=$&record_start to=$&last_sample
let span = (ladder_top - ladder_bottom) / (reference_top - reference_bottom)
echo "span = $&span"

linearize v(clk) v(vin) v(d3) v(d2) v(d1) v(d0)
let clk = v(clk)
let vin = v(vin)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
set wr_singlescale
set wr_vecnames
wrdata codes.txt clk vin d3 d2 d1 d0
quit
.endc
.end
