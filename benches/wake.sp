* Gunsol wake: PD released from zero bias with DC at the centre of code 10
.include $ROOT/spice/gunsol_frontend.spice
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

* Release halfway between two sampling edges
.param release = {t0 + 2.5u / fclk_mhz}

VVIN vin 0 0.125
VPD pd_src 0 PWL(0 {vddd} {release - 50p} {vddd} {release + 50p} 0)

.csparam stop = {release + 200n}

.control
save v(clk) v(vin) v(d3) v(d2) v(d1) v(d0) v(pd_src) v(xadc.xcore.nbias)
tran 20p $&stop

* Settled NBIAS, an analog figure that shows each mismatch sample
meas tran nbias_level find v(xadc.xcore.nbias) at=$&stop
let nbias_mv = nbias_level * 1000
echo "nbias_mv = $&nbias_mv"

linearize v(clk) v(vin) v(d3) v(d2) v(d1) v(d0) v(pd_src)
let clk = v(clk)
let vin = v(vin)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
let pd = v(pd_src)
set wr_singlescale
set wr_vecnames
wrdata wake.txt clk vin d3 d2 d1 d0 pd
quit
.endc
.end
