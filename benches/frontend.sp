Gunsol frontend: thresholds, gain, bandwidth, tail headroom, ladder span, power-down current

.param vcm=1.10
.param vbias=0.1865
.include $ROOT/spice/gunsol_frontend.spice

vdda vdda 0 {vdd}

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

* power-down, 50 Ohm source with 100 ps edges
vpda pda_src 0 dc 0 pulse(0 {vdd} 5n 100p 100p 1 2)
rpda pda_src pda 50

* NBIAS from a diode fed with 18.75 uA at tt
* The current is PTAT over res_high_po, as from a beta multiplier in weak
* inversion. A fixed voltage over the resistor spreads the gain over 2.9 dB.
vbias_on bias_on 0 dc 1 pulse(1 0 5n 100p 100p 1 2)
ebias bias_ref 0 nbias 0 1
bbias bias_top bias_ref v = {vbias} * (temper + 273.15) / 300.15 * v(bias_on)
xrbias bias_top nbias 0 sky130_fd_pr__res_high_po_0p69 l=20 mult=1
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xoff nbias pda 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

xfe inp inn refp refn pda nbias
+ cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15
+ vdda 0 gunsol_frontend

* comparator inputs
ccp1 cp1 0 10f
ccn1 cn1 0 10f
ccp2 cp2 0 10f
ccn2 cn2 0 10f
ccp3 cp3 0 10f
ccn3 cn3 0 10f
ccp4 cp4 0 10f
ccn4 cn4 0 10f
ccp5 cp5 0 10f
ccn5 cn5 0 10f
ccp6 cp6 0 10f
ccn6 cn6 0 10f
ccp7 cp7 0 10f
ccn7 cn7 0 10f
ccp8 cp8 0 10f
ccn8 cn8 0 10f
ccp9 cp9 0 10f
ccn9 cn9 0 10f
ccp10 cp10 0 10f
ccn10 cn10 0 10f
ccp11 cp11 0 10f
ccn11 cn11 0 10f
ccp12 cp12 0 10f
ccn12 cn12 0 10f
ccp13 cp13 0 10f
ccn13 cn13 0 10f
ccp14 cp14 0 10f
ccn14 cn14 0 10f
ccp15 cp15 0 10f
ccn15 cn15 0 10f

.control
* thresholds from a DC sweep of the differential input
save v(cp1) v(cn1) v(cp2) v(cn2) v(cp3) v(cn3) v(cp4) v(cn4) v(cp5) v(cn5) v(cp6) v(cn6) v(cp7) v(cn7) v(cp8) v(cn8) v(cp9) v(cn9) v(cp10) v(cn10) v(cp11) v(cn11) v(cp12) v(cn12) v(cp13) v(cn13) v(cp14) v(cn14) v(cp15) v(cn15)
dc vdiff -0.45 0.45 2m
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
save v(cp8) v(cn8)
op
let out_cm_v = (v(cp8) + v(cn8)) / 2
print out_cm_v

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

* power-down current of VDDA and REFP, averaged over 100 ns
save i(vdda) i(vrefp)
tran 0.5n 200n
let isupply = -(i(vdda) + i(vrefp))
meas tran ipd avg isupply from=100n to=200n > /dev/null
let idd_ua_pd = 1e6 * ipd
print idd_ua_pd
.endc
.end
