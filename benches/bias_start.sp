* Bias start-up: PD release, then 10 us and 1 ms VDDA ramps with PD held low
.include $ROOT/spice/gunsol_frontend.spice

.param trel = 20n
.param pdon = 1
.param vstart = {vdd}
.param tramp = 1n

* Supply and power-down drive
Vsup vdda 0 PWL(0 {vstart} {tramp} {vdd})
Vidd vdda vdda_bias 0
Vpdctl pdctl 0 PWL(0 {pdon} {trel} {pdon} {trel + 100p} 0)
Bpda pda_drive 0 V = v(vdda) * v(pdctl)
Bpdab pdab_drive 0 V = v(vdda) * (1 - v(pdctl))
Rpda pda_drive pda 50
Rpdab pdab_drive pdab 50

Xbias pda pdab nbias vdda_bias 0 gunsol_bias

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
Xtail1 tail1 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(pda) v(nbias) i(vtail) i(vidd)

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

* VDDA ramps with PD low
alterparam pdon = 0
alterparam vstart = 0
alterparam tramp = 10u
reset
tran 1n 11u 0 2n
wrdata bias_ramp10u.txt v(vdda) v(pda) i(vtail)

alterparam tramp = 1m
reset
tran 10n 1.002m 0 50n
wrdata bias_ramp1m.txt v(vdda) v(pda) i(vtail)
.endc

.end
