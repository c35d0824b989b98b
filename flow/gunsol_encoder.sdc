# Encoder constraints for the stock flow, 200 MS/s
current_design gunsol_encoder

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# Every check gets 5% of derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator outputs. The window comes from the converter's comparator bench on the extracted
# array: t_late_ns reached 1.88 ns at ss_cold in the last CI run, and we take the 2.3 ns that row
# comparator_capture allows. Row comparator_early holds t_early_ns at 0.40 ns or more at ff,
# -40 C, VDDA 1.98 V and VDDD 1.62 V. Both delays count from CLK at the macro pin and apply at
# both timing corners, so the encoder's clock tree must never be credited against them.
set thermometer [get_ports {thermometer[*]}]
set_input_delay -clock clk -max 2.3 $thermometer
set_input_delay -clock clk -min 0.40 $thermometer

# Edge of T at the capture flop, 20 to 80%, with the estimated route to the encoder (comparator
# bench): 0.058 ns at full swing at ff_hot, 0.199 ns at 5 mV at ss_cold
set_input_transition -min 0.05 $thermometer
set_input_transition -max 0.20 $thermometer

# RST_N, PD and TEST_EN are asynchronous to CLK (PD and TEST_EN have their own synchronizers).
# They keep a bound of one period on their wiring and no hold check.
set asynchronous [get_ports {rst_n pd test_en}]
set_input_transition 0.1 $asynchronous
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Outputs. The chip's logic that takes D and TEST_SDO is not drawn yet, so we keep 20% of the
# period for its wiring and setup.
set outputs [get_ports {code[*] test_sdo}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs
