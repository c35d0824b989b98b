* Gunsol macro: analog core and the encoder, run in d_cosim

.subckt gunsol_adc INP INN REFP REFN CLK PD RST_N TEST_EN D3 D2 D1 D0 TEST_SDO VDDA VSSA VDDD VSSD
xcore INP INN REFP REFN CLK PD
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ VDDA VSSA VDDD VSSD gunsol_core

* Encoder, vectors most significant bit first
abridge_in [CLK RST_N PD TEST_EN T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1]
+ [clk_d rst_d pd_d test_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d]
+ gunsol_input_bridge
aencoder [clk_d rst_d pd_d test_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d]
+ [d3_d d2_d d1_d d0_d sdo_d] gunsol_encoder_cosim
abridge_out [d3_d d2_d d1_d d0_d sdo_d] [D3 D2 D1 D0 TEST_SDO] gunsol_output_bridge

* Every delay set to 10 ps, because the XSPICE default of 1 ns would shift each edge
.model gunsol_input_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model gunsol_encoder_cosim d_cosim(simulation="$ROOT/build/cosim/gunsol_cosim.so" delay=10p)
.model gunsol_output_bridge dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=10p t_fall=10p)
.ends gunsol_adc
