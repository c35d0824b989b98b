* Gunsol sine: 96.875 MHz at 0.95 of full scale, 64 codes, and the VDDA power over 100 cycles
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

VSIN vin 0 SIN(0 0.38 96.875meg)
VPD pd_src 0 0

.tran 20p {t0 + 106u / fclk_mhz} {t0 - 0.5u / fclk_mhz}
.save v(clk) v(vin) v(d3) v(d2) v(d1) v(d0) v(vdda) i(VDDA)

.meas tran idda avg i(VDDA) from={t0 + 5u / fclk_mhz} to={t0 + 105u / fclk_mhz}
.meas tran vdda_level avg v(vdda) from={t0 + 5u / fclk_mhz} to={t0 + 105u / fclk_mhz}

.control
run
linearize clk vin d3 d2 d1 d0
let clk = v(clk)
let vin = v(vin)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
set wr_singlescale
set wr_vecnames
wrdata sine.txt clk vin d3 d2 d1 d0
let p_vdda_mw = -idda * vdda_level * 1000
echo "p_vdda_mw = $&p_vdda_mw"
.endc
.end
