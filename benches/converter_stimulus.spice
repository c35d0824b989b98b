* Supplies, reference, input, clock and reset around the whole converter

.param vcm = 1.10
.param fclk_mhz = 200
.param t0 = 10n

* Supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* Reference through 10 Ohm, 10 pF at the macro pins
VREFP refp_src 0 {vcm + 0.25}
RREFP refp_src refp 10
CREFP refp 0 10p
VREFN refn_src 0 {vcm - 0.25}
RREFN refn_src refn 10
CREFN refn 0 10p

* Input through 100 Ohm, differential value v(vin) from the bench
BINP inp_src 0 V = {vcm} + v(vin) / 2
BINN inn_src 0 V = {vcm} - v(vin) / 2
RINP inp_src inp 100
RINN inn_src inn 100

* CLK through 50 Ohm with 100 ps edges, first rising edge through VDDD/2 at t0
VCLK clk_src 0 PULSE(0 {vddd} {t0 - 50p} 100p 100p {0.5u / fclk_mhz - 100p} {1u / fclk_mhz})
RCLK clk_src clk 50
VRST rst_src 0 PWL(0 0 2n 0 2.1n {vddd})
RRST rst_src rst_n 50

* PD through 50 Ohm from v(pd_src), driven by the bench
RPD pd_src pd 50

* TEST_EN rises at test_en_at, which lies beyond every run unless a bench sets it after this file
.param test_en_at = 1
VTEST test_en_src 0 PWL(0 0 {test_en_at} 0 {test_en_at + 100p} {vddd})
RTEST test_en_src test_en 50

XADC inp inn refp refn clk pd rst_n test_en d3 d2 d1 d0 test_sdo vdda 0 vddd 0 gunsol_adc
