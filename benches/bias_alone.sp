* Gunsol bias alone: NBIAS settling after PD release into the frontend's extracted load

.include $ROOT/build/xschem/gunsol_pdshift.spice
.include $ROOT/build/layout/gunsol_frontend_merged.spice

.param trel = 20n

* supplies, with the bias's own VDDA current sensed
Vdda vdda 0 {vdd}
Vidd vdda vdda_bias 0
Vddd vddd 0 {vddd}

* PD at VDDD level through 50 Ohm, released at trel
Vpd pd_src 0 PWL(0 {vddd} {trel} {vddd} {trel + 100p} 0)
Rpd pd_src pd 50
Xpdshift pd pda pdab vdda 0 vddd 0 gunsol_pdshift

Xbias pda pdab nbias vdda_bias 0 gunsol_bias
Cnbias_route nbias 0 20f

* frontend load, inputs at VCM and the ladder fed through 10 Ohm
Vrefp refp_src 0 1.35
Rrefp refp_src refp 10
Crefp refp 0 10p
Vrefn refn_src 0 0.85
Rrefn refn_src refn 10
Crefn refn 0 10p
Vcm cm 0 1.10
Rinp cm inp 100
Rinn cm inn 100
Xfront inp inn refp refn pda nbias
+ cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15
+ vdda 0 gunsol_frontend

* replica tail
Rload1 vdda tail1 5k
Xtail1 tail1 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

.control
save v(nbias) i(vidd)
tran 50p 600n 0 50p
meas tran nbias_35 find v(nbias) at=55.05n
meas tran nbias_end find v(nbias) at=600n
meas tran idd_on avg i(vidd) from=400n to=600n
let nbias_error = (nbias_35 - nbias_end) * 1000
let bias_current = idd_on * 1e6
echo "nbias_35ns_mv = $&nbias_error"
echo "bias_ua = $&bias_current"
.endc

.end
