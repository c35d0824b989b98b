* Gunsol power-down: VDDA and REFP currents with PD high, CLK running and the sine applied
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

VSIN vin 0 SIN(0 0.38 96.875meg)
VPD pd_src 0 {vddd}

.csparam average_start = {t0 + 10u / fclk_mhz}
.csparam stop = {t0 + 110u / fclk_mhz}

.control
save i(VDDA) i(VREFP)
tran 50p $&stop

* Averages over 100 cycles
meas tran idda avg i(VDDA) from=$&average_start to=$&stop
meas tran irefp avg i(VREFP) from=$&average_start to=$&stop
let idd_ua = -idda * 1e6
* A leak out of REFP wastes the reference just as one into it does
let iref_ua = abs(irefp) * 1e6
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
quit
.endc
.end
