Gunsol frontend: thresholds, gain, bandwidth, tail headroom, ladder span, power-down current

.param vcm=1.10
.include $ROOT/spice/gunsol_frontend.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* sense sources, so the bias and the array can be told apart in VDDA
vidd_bias vdda vdda_bias 0
vidd_array vdda vdda_array 0

* reference through its output impedance
vrefp refp_src 0 {vcm+0.25}
rrefp refp_src refp 10
crefp refp 0 10p
vrefn refn_src 0 {vcm-0.25}
rrefn refn_src refn 10
crefn refn 0 10p

* differential input through 100 Ohm
vcm cm 0 {vcm}
vdiff vd 0 dc 0 ac 1
einp inp_src cm vd 0 0.5
einn inn_src cm vd 0 -0.5
rinp inp_src inp 100
rinn inn_src inn 100

* PD at VDDD level, 50 Ohm source with 100 ps edges
vpd pd_src 0 dc 0 pulse(0 {vddd} 20n 100p 100p 1 2)
rpd pd_src pd 50

* level shifter and bias, wired as in the core
xpdshift pd pda pdab vdda 0 vddd 0 gunsol_pdshift
xbias pda pdab nbias vdda_bias 0 gunsol_bias
cnbias_route nbias 0 20f

xfe inp inn refp refn pda nbias
+ cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15
+ vdda 0 gunsol_frontend

* comparators in reset, CLKC held low
rclkc clkc 0 50
xarray cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15
+ clkc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdda_array 0 vddd 0 gunsol_comparator_array

.control
* thresholds from a DC sweep of the differential input
save v(cp1) v(cn1) v(cp2) v(cn2) v(cp3) v(cn3) v(cp4) v(cn4) v(cp5) v(cn5) v(cp6) v(cn6) v(cp7) v(cn7) v(cp8) v(cn8) v(cp9) v(cn9) v(cp10) v(cn10) v(cp11) v(cn11) v(cp12) v(cn12) v(cp13) v(cn13) v(cp14) v(cn14) v(cp15) v(cn15)
dc vdiff -0.45 0.45 5m
let worst = 0
let k = 1
dowhile k <= 15
  set kk = $&k
  meas dc crossing when v(cp$kk)=v(cn$kk) > /dev/null
  let err = abs(crossing + 0.35 - 0.05 * (k - 1))
  if err > worst
    let worst = err
  end
  if k = 8
    set mid_crossing = $&crossing
  end
  let k = k + 1
end
let thr_error_mv = 1000 * worst
print thr_error_mv

* preamplifier 5 at its crossing: output common mode, gain and bandwidth
alter vdiff dc = $mid_crossing
save v(cp8) v(cn8) v(nbias) i(vidd_bias)
op
let out_cm_v = (v(cp8) + v(cn8)) / 2
let nbias_mv = 1000 * v(nbias)
let bias_ua = 1e6 * i(vidd_bias)
print out_cm_v nbias_mv bias_ua

* NBIAS load of the 22 tail gates
let gates = vector(22)
let gates[0] = @m.xfe.xpre0.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[1] = @m.xfe.xpre0.xm6.msky130_fd_pr__nfet_01v8[cgg]
let gates[2] = @m.xfe.xpre1.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[3] = @m.xfe.xpre1.xm6.msky130_fd_pr__nfet_01v8[cgg]
let gates[4] = @m.xfe.xpre2.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[5] = @m.xfe.xpre2.xm6.msky130_fd_pr__nfet_01v8[cgg]
let gates[6] = @m.xfe.xpre3.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[7] = @m.xfe.xpre3.xm6.msky130_fd_pr__nfet_01v8[cgg]
let gates[8] = @m.xfe.xpre4.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[9] = @m.xfe.xpre4.xm6.msky130_fd_pr__nfet_01v8[cgg]
let gates[10] = @m.xfe.xpre5.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[11] = @m.xfe.xpre5.xm6.msky130_fd_pr__nfet_01v8[cgg]
let gates[12] = @m.xfe.xpre6.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[13] = @m.xfe.xpre6.xm6.msky130_fd_pr__nfet_01v8[cgg]
let gates[14] = @m.xfe.xpre7.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[15] = @m.xfe.xpre7.xm6.msky130_fd_pr__nfet_01v8[cgg]
let gates[16] = @m.xfe.xpre8.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[17] = @m.xfe.xpre8.xm6.msky130_fd_pr__nfet_01v8[cgg]
let gates[18] = @m.xfe.xpre9.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[19] = @m.xfe.xpre9.xm6.msky130_fd_pr__nfet_01v8[cgg]
let gates[20] = @m.xfe.xpre10.xm5.msky130_fd_pr__nfet_01v8[cgg]
let gates[21] = @m.xfe.xpre10.xm6.msky130_fd_pr__nfet_01v8[cgg]
let nbias_load_ff = 22e15 * mean(gates)
print nbias_load_ff

ac dec 40 1e6 1e10
let gdb = db(v(cp8) - v(cn8))
meas ac gain_db find gdb at=1e6
let g3 = gain_db - 3
meas ac bw when gdb=$&g3 fall=1 > /dev/null
let bw_mhz = bw / 1e6
print bw_mhz

* tail headroom at both ends of the full scale
save v(xfe.r10) v(xfe.r0) v(refp_src) v(refn_src) v(cp2) v(cn2)
set headroom = 1
foreach end -0.4 0.4
  alter vdiff dc = $end
  op
  let margin = vector(22)
  let margin[0] = @m.xfe.xpre0.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre0.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[1] = @m.xfe.xpre0.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre0.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[2] = @m.xfe.xpre1.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre1.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[3] = @m.xfe.xpre1.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre1.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[4] = @m.xfe.xpre2.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre2.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[5] = @m.xfe.xpre2.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre2.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[6] = @m.xfe.xpre3.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre3.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[7] = @m.xfe.xpre3.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre3.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[8] = @m.xfe.xpre4.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre4.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[9] = @m.xfe.xpre4.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre4.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[10] = @m.xfe.xpre5.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre5.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[11] = @m.xfe.xpre5.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre5.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[12] = @m.xfe.xpre6.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre6.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[13] = @m.xfe.xpre6.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre6.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[14] = @m.xfe.xpre7.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre7.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[15] = @m.xfe.xpre7.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre7.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[16] = @m.xfe.xpre8.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre8.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[17] = @m.xfe.xpre8.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre8.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[18] = @m.xfe.xpre9.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre9.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[19] = @m.xfe.xpre9.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre9.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[20] = @m.xfe.xpre10.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre10.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[21] = @m.xfe.xpre10.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xpre10.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let lowest = vecmin(margin)
  if lowest < $headroom
    set headroom = $&lowest
  end
end
let headroom_mv = 1000 * $headroom
print headroom_mv

* ladder span and saturated output swing, input at +0.4 V
let span = (v(xfe.r10) - v(xfe.r0)) / (v(refp_src) - v(refn_src))
let swing_v = v(cp2) - v(cn2)
print span swing_v

* power-down entry with the input at +0.4 V, VDDA and REFP currents with the array apart,
* averaged by the post script
save v(pd) i(vdda) i(vrefp) i(vidd_array)
tran 1n 1.945u 15n 100p
let pd = v(pd)
let supply_current = -(i(vdda) + i(vrefp)) - i(vidd_array)
set wr_singlescale
set wr_vecnames
wrdata frontend_pd.txt pd supply_current
.endc
.end
