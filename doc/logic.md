# Encoder verification and flow

The encoder is checked in two command benches of signoff/gunsol.toml. The `logic` bench simulates it inside the real-number model in Icarus, and the `flow` bench takes it through the PDK's stock OpenROAD flow and reads the slack, the power, the T pin placement and the router's violations. Neither depends on an analog corner, so both run once, at tt.

## Clock gate

CLK keeps running while the chip sleeps, so the encoder stops its own clock. PD (active high, VDDD level, asynchronous to CLK) passes two flops on the free-running CLK, and the second one drives the enable of the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1). Every other flop of the encoder, the TEST_EN synchronizer included, is clocked from the gate's output. While PD is high no flop behind the gate toggles, and D keeps the code it had when the gate closed.

The gate is a latch that is open while CLK is low, so its enable changes only between the edges and the gated clock never carries a runt pulse. After PD rises the gate still passes two edges, and the comparators already hold their last decision then. After PD falls the first two edges are still blocked, and the third edge after the release is the first to reach the capture register. That is the edge that captured the first good decision before the gate was added, and the wake bench gives the same wake time with it (see Results). D shows the first new code after the fifth edge.

| Edge after PD falls | Synchronizer | Gated clock | D |
|---|---|---|---|
| 1 | first flop low | blocked | last code |
| 2 | second flop low, gate enabled | blocked | last code |
| 3 | | passes, captures the decision of edge 2 | code of the last decision before power-down |
| 4 | | passes | code of the last decision before power-down |
| 5 | | passes | code of the edge-2 decision |

D holds its code while PD is high, but the two edges that the gate passes after PD rises also capture the comparators' last decision, and the third and fourth edges after the release put it on D, so D changes there whenever the input moved in the last cycle before PD rose.

Every simulation reads the kit's own functional model of the gate, from sky130_fd_sc_hd.v and primitives.v in the PDK's verilog folder, compiled with FUNCTIONAL set and UNIT_DELAY empty. Verilator (through vlnggen, for d_cosim) and Icarus both take it. Synthesis reads the same cell from the kit's Liberty.

## Logic bench

`tclsh logic/logic_bench.tcl` writes the model's parameter file for the ideal converter (thresholds at -0.40 + 0.05 k V, no offsets, unit gain) with the preamplifier pole at its 400 MHz budget. It then compiles benches/logic_tb.sv with the model, the encoder and the kit's cell models, runs it, and reads the test-mode records back through the tester procedure. It works in $SIGNOFF_DIR, or in build/logic when run by hand, and exits with status 1 when the compile, the simulation or a record read fails.

The testbench keeps its own copy of the pole, driven by the same input steps, and computes the ideal code of the filtered input at every CLK edge. D is compared with that code three edges later. A sample within 50 uV of a threshold is skipped and counted, because there the reference and the model may round apart. In the model the comparators make no decision while PD is high and hold their last one, as the latches of the transistor array do.

| Section | Stimulus | Checked |
|---|---|---|
| Reset | RST_N asserted before the first CLK edge, held for four edges | D and TEST_SDO are 0 at once and stay 0 |
| Ramp | 256 steps over the full scale, each held for four cycles | D at every edge |
| Sine | 96.875 MHz at 0.95 of full scale, input moved every 50 ps, 256 edges after eight to settle | D at every edge |
| Bubbles | a single flipped bit forced into the model's `thermometer` net, every code and position | D after bubble correction |
| Test-mode ramp | 256 frames, frame m samples step m at edge 16m and the mirrored input elsewhere | D at every edge, trip points, no bubble, no order error, DNL and INL |
| Test-mode bubble | code 9 with T4 forced low, four frames | every frame carries the raw word, D stays 9 |
| Reset in test mode | RST_N asserted between edges in the middle of a frame | D and TEST_SDO are 0 at once |
| Power-down | centre of code 5, then PD high for 20 cycles with CLK running while the input moves to the centre of code 10, PD asserted and released between edges | D is 5 at every edge asleep and after edges 1 to 4 from the release, and 10 after edge 5. The gated clock passes exactly two edges from PD rising to its release. From the sample of edge 2 on, D at every edge |

Single-bubble correction is a majority of three, so a bubble two or more bits away from the transition is removed outright. A bubble one bit away also takes the lone bit next to it and moves the code one LSB towards the bubble (T1 to T5 set with T4 low gives 4, not 5). The bench expects exactly that.

The mirrored input in the test-mode ramp is there so that a frame loaded one cycle early or late reads far off and the trip points miss by tens of millivolts. With the frames right, each trip point lies exactly between two frame inputs 3.125 mV apart, and it must be within 50 uV of its ideal threshold. DNL and INL must be under 0.01 LSB. TEST_SDO must be 0 from the third edge after TEST_EN falls. From the reset on, every bit of D and TEST_SDO that reads X or Z at a falling CLK edge counts towards `reset_unknowns`.

The bench prints `failures` (the failed checks of the testbench and of the records together) and `reset_unknowns`, held at 0 by rows logic_bench and logic_reset. The planted fault tests/faults/encoder_gray2_off_by_one.patch takes Gray bit 2 from T13 instead of T12, so code 12 reads 11.

## Flow

`tclsh flow/flow.tcl` runs the stock flow (platform sky130hd, two threads) on rtl/gunsol_encoder.sv in build/flow, from flow/config.mk and flow/gunsol_encoder.sdc. The flow repairs at the slow (ss_n40C_1v60) and the fast (ff_n40C_1v95) Liberty corners with 0.1 ns of setup and hold margin. At the end of its final report it runs flow/corner_report.tcl, which lists the worst slack of every path group at each corner on the extracted parasitics and the power report at each corner with the gate closed and open. The bench takes its figures from those reports, from the routed DEF and from the router's metrics, and fails when any of them is missing or unreadable.

The SDC sets a 5 ns clock and a 5% derate, early and late. The comparator outputs T arrive between 0.40 ns and 2.3 ns after CLK at the macro pin, the bounds that rows comparator_early and comparator_capture hold on the comparator bench. The encoder's clock tree is not credited against them, so the flow has to close the hold race of the architecture's capture against the real tree. RST_N, PD and TEST_EN are asynchronous, with a 5 ns bound on their wiring and no hold check. D and TEST_SDO keep 1 ns of the period for the chip's side, which is not drawn yet.

### Floorplan and pins

The encoder's block sits directly above the comparator array, so its die is as wide as the array (199.6 um, including the supply straps at both ends) and 40.8 um high, with the core 2.76 um in from the sides and 2.72 um from the bottom and top. flow/pins.tcl fixes the T pins on the bottom edge, on metal 2, each above the comparator that drives it: T_k sits 7.0 + 11.6 k um from the left edge, so T1 is leftmost at 18.6 um and T15 at 181.0 um, 11.6 um apart. The other pins are placed by the flow anywhere but the bottom edge. The bench prints `t_pin_error_um`, the largest distance of a T pin in the routed DEF from its place.

| Pin | x (um) |
|---|---|
| T1 | 18.6 |
| T_k | 7.0 + 11.6 k |
| T15 | 181.0 |

### Power

The power report is OpenROAD's (OpenSTA's) on the routed block with extracted parasitics, at 200 MHz. Asleep, PD is held high and every input but CLK holds still. Awake, PD is held low, T keeps OpenSTA's default activity (0.1 transitions a cycle), and RST_N and TEST_EN hold still. OpenSTA carries PD through the synchronizer to the gate's enable, and a closed gate gives no activity to the flops behind it.

CLK runs on in power-down, so what is left asleep is the clock tree ahead of the gate, the two synchronizer flops and the gate itself. By default CTS balanced the two synchronizer flops against the flops behind the gate with a string of delay buffers, all on the free-running clock, and built the tree from clkbuf_16. That left 290 uW at ss_n40C_1v60 with the gate closed. flow/config.mk therefore gives CTS no insertion-delay balancing, no delay buffers, no dummy loads and only clkbuf_4. The synchronizer flops then see a shorter clock than the rest, which only the PD path to the gate's enable crosses, and that path is timed like any other.

## Results

From `signoff sim signoff/gunsol.toml flow --corner tt` and `signoff sim signoff/gunsol.toml logic --corner tt` on this tree. The flow's figures come from the routed layout with extracted parasitics, and the logic bench's from the RTL and the model.

| Figure | Limit | Value |
|---|---|---|
| period_ns | 5 at most | 5 |
| setup_slack_slow_ns | 0 at least | 0.524 |
| hold_slack_slow_ns | 0 at least | 0.233 |
| setup_slack_fast_ns | 0 at least | 2.117 |
| hold_slack_fast_ns | 0 at least | 0.203 |
| route_violations | 0 at most | 0 |
| t_pin_error_um | | 0 |
| power_asleep_slow_uw (ss_n40C_1v60, gate closed) | | 49.81 |
| power_awake_slow_uw (ss_n40C_1v60, gate open) | | 511.19 |
| power_asleep_fast_uw (ff_n40C_1v95, gate closed) | | 73.57 |
| power_awake_fast_uw (ff_n40C_1v95, gate open) | | 769.16 |
| failures (7318 checks, 1 sample skipped) | 0 at most | 0 |
| reset_unknowns | 0 at most | 0 |

With the gate closed, 33 uW of the 49.81 uW at the slow corner is the three clkbuf_4 of the free-running clock, 12.4 uW the two synchronizer flops and 4.0 uW the gate, so the encoder still draws about 30 uA of VDDD at 1.6 V while CLK runs in power-down. Only stopping CLK at the chip level removes that.

The worst setup path at the slow corner runs from the TEST_EN synchronizer to TEST_SDO, because the gated clock reaches that flop later than CLK reaches the pin. At the slow corner the worst hold is on the T inputs, because the fixed 0.40 ns minimum input delay meets the longer gated clock tree, and the flow padded those paths with delay cells. At the fast corner the worst hold is between the two PD synchronizer flops. The flow takes about a minute.

The wake bench, rerun with the gate in the cosim (`signoff sim signoff/gunsol.toml wake --corner tt -j 2`, schematic blocks with the extracted array, three mismatch samples), gives wake_ns = 22.5 ns in every sample, the same as before the gate, with code 5 held through power-down. The planted Gray fault was applied to a scratch copy with `patch -p1` and still gives `failures = 349` there.
