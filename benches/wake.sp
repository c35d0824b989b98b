* Gunsol wake: code 5 converted, PD asserted until NBIAS is at zero, input moved to code 10, PD released
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

* Sleep at a falling CLK edge, release release_ns after a rising one, input moved in the middle
* of the sleep. Only a release at the falling edge (the default) makes no runt CLKC pulse.
.param release_ns = {0.5e3 / fclk_mhz}
.param sleep = {t0 + 8.5u / fclk_mhz}
.param release = {release_ns * 1n + t0 + 16u / fclk_mhz}
.param move = {(sleep + release) / 2}

* The latches hold their last decision through power-down, so the input changes while the
* converter sleeps and a held code cannot pass as a correct one.
VVIN vin 0 PWL(0 -0.125 {move} -0.125 {move + 100p} 0.125)
VPD pd_src 0 PWL(0 0 {sleep - 50p} 0 {sleep + 50p} {vddd} {release - 50p} {vddd} {release + 50p} 0)

.csparam sleep_start = {sleep}
.csparam release_start = {release}
.csparam stop = {release + 200n}
.csparam logic_high = {vddd / 2}

.control
save v(clk) v(vin) v(d3) v(d2) v(d1) v(d0) v(pd_src) v(xadc.xcore.nbias)
tran 20p $&stop 0 100p

* Code held before the sleep, which must be 5
meas tran d3_held find v(d3) at=$&sleep_start
meas tran d2_held find v(d2) at=$&sleep_start
meas tran d1_held find v(d1) at=$&sleep_start
meas tran d0_held find v(d0) at=$&sleep_start
let code_before_sleep = 8 * (d3_held gt logic_high) + 4 * (d2_held gt logic_high) + 2 * (d1_held gt logic_high) + (d0_held gt logic_high)
echo "code_before_sleep = $&code_before_sleep"

* NBIAS must be at zero when PD is released
meas tran nbias_release find v(xadc.xcore.nbias) at=$&release_start
let nbias_release_mv = abs(nbias_release) * 1000
echo "nbias_release_mv = $&nbias_release_mv"

* Settled NBIAS, an analog figure that shows each mismatch sample
meas tran nbias_level find v(xadc.xcore.nbias) at=$&stop
let nbias_mv = nbias_level * 1000
echo "nbias_mv = $&nbias_mv"

linearize v(clk) v(vin) v(d3) v(d2) v(d1) v(d0) v(pd_src) v(xadc.xcore.nbias)
let clk = v(clk)
let vin = v(vin)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
let pd = v(pd_src)
let nbias = v(xadc.xcore.nbias)
set wr_singlescale
set wr_vecnames
wrdata wake.txt clk vin d3 d2 d1 d0 pd nbias
quit
.endc
.end
