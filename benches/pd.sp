* Gunsol power-down: VDDA and REFP currents with PD high, CLK running and the sine applied
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

VSIN vin 0 SIN(0 0.38 96.875meg)
VPD pd_src 0 {vddd}

.tran 50p {t0 + 110u / fclk_mhz}
.save i(VDDA) i(VREFP)

.meas tran idda avg i(VDDA) from={t0 + 10u / fclk_mhz} to={t0 + 110u / fclk_mhz}
.meas tran irefp avg i(VREFP) from={t0 + 10u / fclk_mhz} to={t0 + 110u / fclk_mhz}

.control
run
let idd_ua = -idda * 1e6
let iref_ua = -irefp * 1e6
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
