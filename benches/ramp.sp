* Gunsol ramp: 256 steps over the full scale, one conversion at the centre of each step
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

* Step k at -0.4 V + (k + 0.5) x 3.125 mV, each step a 100 ps ramp halfway between two sampling edges
BSTEP step 0 V = (time - {t0} + {0.5u / fclk_mhz}) * {fclk_mhz / 1u}
BVIN vin 0 V = -0.4 + 0.003125 * (0.5 + min(255, max(0, floor(v(step)) - 1 + min(1, (v(step) - floor(v(step))) * {1u / fclk_mhz} / 100p))))
VPD pd_src 0 0

.csparam record_start = {t0 - 0.5u / fclk_mhz}
.csparam stop = {t0 + 261u / fclk_mhz}

.control
save v(clk) v(vin) v(d3) v(d2) v(d1) v(d0)
tran 20p $&stop $&record_start 100p
linearize v(clk) v(vin) v(d3) v(d2) v(d1) v(d0)
let clk = v(clk)
let vin = v(vin)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt clk vin d3 d2 d1 d0
quit
.endc
.end
