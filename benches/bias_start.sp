* Bias start-up: PD release, then 10 us and 1 ms VDDA ramps with PD held low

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

* Load: 22 stand-in preamplifier tails, to be replaced by the frontend
Vtail vdda tsense 0
Rload1 tsense tail1 5k
Xtail1 tail1 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload2 vdda tail2 5k
Xtail2 tail2 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload3 vdda tail3 5k
Xtail3 tail3 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload4 vdda tail4 5k
Xtail4 tail4 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload5 vdda tail5 5k
Xtail5 tail5 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload6 vdda tail6 5k
Xtail6 tail6 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload7 vdda tail7 5k
Xtail7 tail7 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload8 vdda tail8 5k
Xtail8 tail8 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload9 vdda tail9 5k
Xtail9 tail9 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload10 vdda tail10 5k
Xtail10 tail10 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload11 vdda tail11 5k
Xtail11 tail11 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload12 vdda tail12 5k
Xtail12 tail12 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload13 vdda tail13 5k
Xtail13 tail13 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload14 vdda tail14 5k
Xtail14 tail14 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload15 vdda tail15 5k
Xtail15 tail15 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload16 vdda tail16 5k
Xtail16 tail16 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload17 vdda tail17 5k
Xtail17 tail17 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload18 vdda tail18 5k
Xtail18 tail18 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload19 vdda tail19 5k
Xtail19 tail19 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload20 vdda tail20 5k
Xtail20 tail20 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload21 vdda tail21 5k
Xtail21 tail21 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Rload22 vdda tail22 5k
Xtail22 tail22 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
* End of the stand-in load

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
