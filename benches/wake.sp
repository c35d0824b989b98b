* Gunsol wake: PD released from zero bias with DC at the centre of code 10
.include $ROOT/spice/gunsol_core.spice
.include $ROOT/spice/gunsol_adc.spice
.include $ROOT/benches/converter_stimulus.spice

.param release = 22.5n

VVIN vin 0 0.125
VPD pd_src 0 PWL(0 {vddd} {release - 50p} {vddd} {release + 50p} 0)

.tran 20p {release + 200n} 0
.save v(clk) v(vin) v(d3) v(d2) v(d1) v(d0) v(pd_src)

.control
run
linearize clk vin d3 d2 d1 d0 pd_src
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
.endc
.end
