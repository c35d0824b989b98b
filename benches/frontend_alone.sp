Gunsol frontend alone: crossings of the 15 comparator inputs against their ideal thresholds

.param vcm=1.10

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
vdiff vd 0 dc 0
einp inp_src cm vd 0 0.5
einn inn_src cm vd 0 -0.5
rinp inp_src inp 100
rinn inn_src inn 100

* PDA held low, ladder switch closed
vpda pda_src 0 0
rpda pda_src pda 50

* NBIAS from the 37.5 uA that gunsol_bias mirrors into its W=2 L=0.5 diode
ibias vdda nbias 37.5u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

xfe inp inn refp refn pda nbias
+ cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15
+ vdda 0 gunsol_frontend

.control
save v(cp1) v(cn1) v(cp2) v(cn2) v(cp3) v(cn3) v(cp4) v(cn4) v(cp5) v(cn5) v(cp6) v(cn6) v(cp7) v(cn7) v(cp8) v(cn8) v(cp9) v(cn9) v(cp10) v(cn10) v(cp11) v(cn11) v(cp12) v(cn12) v(cp13) v(cn13) v(cp14) v(cn14) v(cp15) v(cn15) v(nbias)
dc vdiff -0.45 0.45 5m

* A crossing that is not found leaves the 1 V placeholder, which fails the row.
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
  let k = k + 1
end
let thr_error_mv = 1000 * worst
let nbias_mv = 1000 * mean(v(nbias))
print thr_error_mv nbias_mv
.endc
.end
