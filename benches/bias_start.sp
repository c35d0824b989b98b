* Bias start-up: PD release, a short sleep, then 10 us and 1 ms VDDA ramps with PD held low

* KLU stops with a timestep too small at the PD release at ss_cold and stalls at tt, so this deck
* keeps ngspice's Sparse solver. It is the cheapest bench, so the cost is small.
.option sparse

.param trel = 20n
.param pdon = 1
.param nap = 0
.param tnap = 100n
.param vstart = {vdd}
.param tramp = 1n

* Supplies; VDDD stays at its corner value while VDDA ramps
Vsup vdda 0 PWL(0 {vstart} {tramp} {vdd})
Vidd vdda vdda_bias 0
Vddd vddd 0 {vddd}

* PD at VDDD level through 50 Ohm: held until trel, or a 10 ns nap at tnap
Vpd pd_src 0 PWL(0 {pdon * vddd} {trel} {pdon * vddd} {trel + 100p} 0
+ {tnap} 0 {tnap + 100p} {nap * vddd} {tnap + 10n} {nap * vddd} {tnap + 10.1n} 0)
Rpd pd_src pd 50

Xpdshift pd pda pdab vdda 0 vddd 0 gunsol_pdshift
Xbias pda pdab nbias vdda_bias 0 gunsol_bias
* NBIAS route from the bias to the preamplifier row, as in the core
Cnbias_route nbias 0 20f

* Load: the frontend's 22 tails, with the inputs at VCM and the ladder fed through 10 Ohm
Vrefp refp_source 0 1.35
Rrefp refp_source refp 10
Crefp refp 0 10p
Vrefn refn_source 0 0.85
Rrefn refn_source refn 10
Crefn refn 0 10p
Vcm cm 0 1.10
Rinp cm inp 100
Rinn cm inn 100
Xfront inp inn refp refn pda nbias
+ cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15
+ vdda 0 gunsol_frontend

* One replica tail from NBIAS, whose current is the figure
Vtail vdda tsense 0
Rload1 tsense tail1 5k
Xtail1 tail1 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(pda) v(nbias) i(vtail) i(vidd) i(vrefp)

* PD release
tran 50p 600n 0 50p
wrdata bias_release.txt v(vdda) v(pda) i(vtail)
meas tran nbias_35 find v(nbias) at=55.05n
meas tran nbias_end find v(nbias) at=600n
meas tran idd_on avg i(vidd) from=400n to=600n
meas tran idd_pd avg i(vidd) from=5n to=19n
let nbias_error = (nbias_35 - nbias_end) * 1000
let bias_current = idd_on * 1e6
let pd_current = idd_pd * 1e6
echo "nbias_35ns_mv = $&nbias_error"
echo "bias_ua = $&bias_current"
echo "pd_leak_ua = $&pd_current"

* Short sleep from a running bias: 10 ns of PD, NBIAS 35 ns after its release
alterparam pdon = 0
alterparam nap = 1
reset
tran 50p 600n 0 50p
meas tran nbias_awake find v(nbias) at=100n
meas tran nbias_nap find v(nbias) at=145.05n
meas tran nbias_settled find v(nbias) at=600n
let nap_error = (nbias_nap - nbias_settled) * 1000
let awake_error = (nbias_awake - nbias_settled) * 1000
echo "nbias_short_sleep_mv = $&nap_error"
echo "nbias_before_sleep_mv = $&awake_error"

* VDDA ramps with PD low, the reference present
alterparam nap = 0
alterparam vstart = 0
alterparam tramp = 10u
reset
tran 1n 11u 0 2n
wrdata bias_ramp10u.txt v(vdda) v(pda) i(vtail)
let refp_out = -i(vrefp)
meas tran refp_peak_10u max refp_out
let peak_ma = refp_peak_10u * 1000
set peak_10u_ma = $&peak_ma

alterparam tramp = 1m
reset
tran 10n 1.002m 0 50n
wrdata bias_ramp1m.txt v(vdda) v(pda) i(vtail)
let refp_out = -i(vrefp)
meas tran refp_peak_1m max refp_out
let refp_peak = refp_peak_1m * 1000
if $peak_10u_ma > refp_peak
  let refp_peak = $peak_10u_ma
end
echo "refp_peak_ma = $&refp_peak"
.endc

.end
