Gunsol frontend: thresholds, gain, bandwidth, tail headroom, ladder span, power-down current

.param vcm=1.10

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* sense sources, so the bias and the array can be told apart in VDDA
vidd_bias vdda vdda_bias 0
vidd_array vdda vdda_array 0

* reference through its output impedance, then the metal that the capacitance-only extraction
* leaves out: the macro's planned 3 um routes (0.5 Ohm each) and the frontend's own reference path
* worked from the layout (REFP pin to the r10 joint 0.44 Ohm, REFN pin to its joint 0.58 Ohm)
vrefp refp_src 0 {vcm+0.25}
rrefp refp_src refp_chip 10
crefp refp_chip 0 10p
rrefp_metal refp_chip refp 0.94
vrefn refn_src 0 {vcm-0.25}
rrefn refn_src refn_chip 10
crefn refn_chip 0 10p
rrefn_metal refn_chip refn 1.08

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

* replica of one tail, apart from the circuit, for the headroom's Vdsat
vrep_gate rep_gate 0 0
vrep_drain rep_drain 0 0
xrep rep_drain rep_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* comparators in reset, CLKC held low
rclkc clkc 0 50
xarray cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15
+ clkc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdda_array 0 vddd 0 gunsol_comparator_array

.control
* thresholds from a DC sweep of the differential input. A crossing that is not found leaves the
* 1 V placeholder, which fails the row.
save v(cp1) v(cn1) v(cp2) v(cn2) v(cp3) v(cn3) v(cp4) v(cn4) v(cp5) v(cn5) v(cp6) v(cn6) v(cp7) v(cn7) v(cp8) v(cn8) v(cp9) v(cn9) v(cp10) v(cn10) v(cp11) v(cn11) v(cp12) v(cn12) v(cp13) v(cn13) v(cp14) v(cn14) v(cp15) v(cn15)
dc vdiff -0.45 0.45 5m
let worst = 0
let k = 1
dowhile k <= 15
  set kk = $&k
  let crossing = 1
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

ac dec 40 1e6 1e10
let gdb = db(v(cp8) - v(cn8))
meas ac gain_db find gdb at=1e6
let g3 = gain_db - 3
meas ac bw when gdb=$&g3 fall=1 > /dev/null
let bw_mhz = bw / 1e6
print bw_mhz

* tail headroom at both ends of the full scale. The extracted frontend has no device names to
* probe, so Vdsat comes from the replica tail, set to NBIAS and to the lowest tail voltage.
save v(xfe.r10) v(xfe.r0) v(refp_src) v(refn_src) v(cp2) v(cn2) v(nbias)
+ v(xfe.xpre0.taila) v(xfe.xpre0.tailb) v(xfe.xpre1.taila) v(xfe.xpre1.tailb) v(xfe.xpre2.taila) v(xfe.xpre2.tailb) v(xfe.xpre3.taila) v(xfe.xpre3.tailb) v(xfe.xpre4.taila) v(xfe.xpre4.tailb) v(xfe.xpre5.taila) v(xfe.xpre5.tailb) v(xfe.xpre6.taila) v(xfe.xpre6.tailb) v(xfe.xpre7.taila) v(xfe.xpre7.tailb) v(xfe.xpre8.taila) v(xfe.xpre8.tailb) v(xfe.xpre9.taila) v(xfe.xpre9.tailb) v(xfe.xpre10.taila) v(xfe.xpre10.tailb)
set headroom = 1
foreach end -0.4 0.4
  alter vdiff dc = $end
  op
  let tails = vector(22)
  let tails[0] = v(xfe.xpre0.taila)
  let tails[1] = v(xfe.xpre0.tailb)
  let tails[2] = v(xfe.xpre1.taila)
  let tails[3] = v(xfe.xpre1.tailb)
  let tails[4] = v(xfe.xpre2.taila)
  let tails[5] = v(xfe.xpre2.tailb)
  let tails[6] = v(xfe.xpre3.taila)
  let tails[7] = v(xfe.xpre3.tailb)
  let tails[8] = v(xfe.xpre4.taila)
  let tails[9] = v(xfe.xpre4.tailb)
  let tails[10] = v(xfe.xpre5.taila)
  let tails[11] = v(xfe.xpre5.tailb)
  let tails[12] = v(xfe.xpre6.taila)
  let tails[13] = v(xfe.xpre6.tailb)
  let tails[14] = v(xfe.xpre7.taila)
  let tails[15] = v(xfe.xpre7.tailb)
  let tails[16] = v(xfe.xpre8.taila)
  let tails[17] = v(xfe.xpre8.tailb)
  let tails[18] = v(xfe.xpre9.taila)
  let tails[19] = v(xfe.xpre9.tailb)
  let tails[20] = v(xfe.xpre10.taila)
  let tails[21] = v(xfe.xpre10.tailb)
  let lowest_tail = vecmin(tails)
  let gate = v(nbias)
  set lowest_tail = $&lowest_tail
  alter vrep_gate dc = $&gate
  alter vrep_drain dc = $lowest_tail
  op
  let lowest = $lowest_tail - @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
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
