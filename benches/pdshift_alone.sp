Gunsol pdshift alone: static VDDA and VDDD current in both PD states, supplies 0.36 V apart either way

* The supplies are fixed here and the corner only sets process and temperature. Two copies of the
* cell run side by side, one with VDDA above VDDD and one with VDDD above VDDA.
.param vhigh = 1.98
.param vlow = 1.62

* analog high: VDDA 1.98 V, VDDD 1.62 V
vdda_ah vdda_ah_src 0 {vhigh}
vi_vdda_ah vdda_ah_src vdda_ah 0
vddd_ah vddd_ah_src 0 {vlow}
vi_vddd_ah vddd_ah_src vddd_ah 0

* digital high: VDDA 1.62 V, VDDD 1.98 V
vdda_dh vdda_dh_src 0 {vlow}
vi_vdda_dh vdda_dh_src vdda_dh 0
vddd_dh vddd_dh_src 0 {vhigh}
vi_vddd_dh vddd_dh_src vddd_dh 0

* PD at VDDD level through 50 Ohm, rising at 10 ns and falling at 330 ns
vpd_ah pd_ah_src 0 PWL(0 0 10n 0 10.1n {vlow} 330n {vlow} 330.1n 0)
rpd_ah pd_ah_src pd_ah 50
vpd_dh pd_dh_src 0 PWL(0 0 10n 0 10.1n {vhigh} 330n {vhigh} 330.1n 0)
rpd_dh pd_dh_src pd_dh 50

* ladder switch gate on PDA, clock gate and bias on PDA_B
xah pd_ah pda_ah pdab_ah vdda_ah 0 vddd_ah 0 gunsol_pdshift
cpda_ah pda_ah 0 100f
cpdab_ah pdab_ah 0 50f
xdh pd_dh pda_dh pdab_dh vdda_dh 0 vddd_dh 0 gunsol_pdshift
cpda_dh pda_dh 0 100f
cpdab_dh pdab_dh 0 50f

.control
save i(vi_vdda_ah) i(vi_vddd_ah) i(vi_vdda_dh) i(vi_vddd_dh)
tran 20p 650n

* Two 100 ns windows in each state, from 100 ns after the edge
let worst = 0
foreach pairing ah dh
  foreach supply vdda vddd
    set source = vi_{$supply}_{$pairing}
    meas tran high_first avg i($source) from=110n to=210n > /dev/null
    meas tran high_second avg i($source) from=210n to=310n > /dev/null
    meas tran low_first avg i($source) from=430n to=530n > /dev/null
    meas tran low_second avg i($source) from=530n to=630n > /dev/null
    let high_na = 1e9 * high_second
    let low_na = 1e9 * low_second
    let high_drift_na = 1e9 * abs(high_second - high_first)
    let low_drift_na = 1e9 * abs(low_second - low_first)
    echo "{$supply}_pd_high_{$pairing}_na = $&high_na"
    echo "{$supply}_pd_low_{$pairing}_na = $&low_na"
    echo "{$supply}_pd_high_{$pairing}_drift_na = $&high_drift_na"
    echo "{$supply}_pd_low_{$pairing}_drift_na = $&low_drift_na"
    if high_na > worst
      let worst = high_na
    end
    if low_na > worst
      let worst = low_na
    end
  end
end
let idd_max_na = worst
echo "idd_max_na = $&idd_max_na"
.endc
.end
