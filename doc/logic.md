# Encoder verification and flow

The encoder is checked in two command benches of signoff/gunsol.toml. The `logic` bench simulates it inside the real-number model in Icarus, and the `flow` bench takes it through the PDK's stock OpenROAD flow and reads the slack and the router's violations. Neither depends on an analog corner, so both run once, at tt.

## Logic bench

`tclsh logic/logic_bench.tcl` writes the model's parameter file for the ideal converter (thresholds at -0.40 + 0.05 k V, no offsets, unit gain) with the preamplifier pole at its 400 MHz budget. It then compiles benches/logic_tb.sv with the model and the encoder, runs it, and reads the test-mode records back through the tester procedure. It works in $SIGNOFF_DIR, or in build/logic when run by hand, and exits with status 1 when the compile, the simulation or a record read fails.

The testbench keeps its own copy of the pole, driven by the same input steps, and computes the ideal code of the filtered input at every CLK edge. D is compared with that code three edges later. A sample within 50 uV of a threshold is skipped and counted, because there the reference and the model may round apart.

| Section | Stimulus | Checked |
|---|---|---|
| Reset | RST_N asserted before the first CLK edge, held for four edges | D and TEST_SDO are 0 at once and stay 0 |
| Ramp | 256 steps over the full scale, each held for four cycles | D at every edge |
| Sine | 96.875 MHz at 0.95 of full scale, input moved every 50 ps, 256 edges after eight to settle | D at every edge |
| Bubbles | a single flipped bit forced into the model's `thermometer` net, every code and position | D after bubble correction |
| Test-mode ramp | 256 frames, frame m samples step m at edge 16m and the mirrored input elsewhere | D at every edge, trip points, DNL and INL |
| Test-mode bubble | code 9 with T4 forced low, four frames | every frame carries the raw word, D stays 9 |
| Reset in test mode | RST_N asserted between edges in the middle of a frame | D and TEST_SDO are 0 at once |

Single-bubble correction is a majority of three, so a bubble two or more bits away from the transition is removed outright. A bubble one bit away also takes the lone bit next to it and moves the code one LSB towards the bubble (T1 to T5 set with T4 low gives 4, not 5). The bench expects exactly that.

The mirrored input in the test-mode ramp is there so that a frame loaded one cycle early or late reads far off and the trip points miss by tens of millivolts. With the frames right, each trip point lies exactly between two frame inputs 3.125 mV apart, and it must be within 50 uV of its ideal threshold. DNL and INL must be under 0.01 LSB. TEST_SDO must be 0 from the third edge after TEST_EN falls. From the reset on, every bit of D and TEST_SDO that reads X or Z at a falling CLK edge counts towards `reset_unknowns`.

The bench prints `failures` (the failed checks of the testbench and of the records together) and `reset_unknowns`, held at 0 by rows logic_bench and logic_reset. The planted fault tests/faults/encoder_gray2_off_by_one.patch takes Gray bit 2 from T13 instead of T12, so code 12 reads 11.

## Flow

`tclsh flow/flow.tcl` runs the stock flow (platform sky130hd, two threads) on rtl/gunsol_encoder.sv in build/flow, from flow/config.mk and flow/gunsol_encoder.sdc. The flow repairs at the slow (ss_n40C_1v60) and the fast (ff_n40C_1v95) Liberty corners with 0.1 ns of setup and hold margin. At the end of its final report it runs flow/corner_report.tcl, which lists the worst slack of every path group at each corner on the extracted parasitics. The bench takes its figures from that report and from the router's metrics, and fails when either is missing or unreadable.

The SDC sets a 5 ns clock and a 5% derate, early and late. The comparator outputs T arrive between 0.40 ns and 2.3 ns after CLK at the macro pin, the bounds that rows comparator_early and comparator_capture hold on the comparator bench. The encoder's clock tree is not credited against them, so the flow has to close the hold race of the architecture's capture against the real tree. RST_N and TEST_EN are asynchronous, with a 5 ns bound on their wiring and no hold check. D and TEST_SDO keep 1 ns of the period for the chip's side, which is not drawn yet.

## Results

From `signoff sim signoff/gunsol.toml flow --corner tt` and `signoff sim signoff/gunsol.toml logic --corner tt` on this tree. The flow's figures come from the routed layout with extracted parasitics, and the logic bench's from the RTL and the model.

| Figure | Limit | Value |
|---|---|---|
| period_ns | 5 at most | 5 |
| setup_slack_slow_ns | 0 at least | 1.196 |
| hold_slack_slow_ns | 0 at least | 0.195 |
| setup_slack_fast_ns | 0 at least | 2.636 |
| hold_slack_fast_ns | 0 at least | 0.192 |
| route_violations | 0 at most | 0 |
| failures (7209 checks, 1 sample skipped) | 0 at most | 0 |
| reset_unknowns | 0 at most | 0 |

The worst setup path at the slow corner runs from the test-mode frame counter through an or4_1 into the frame register. At the slow corner the worst hold is on the T inputs, because the fixed 0.40 ns minimum input delay meets the slow corner's longer clock tree (about 0.55 ns to the registers), and the flow padded those paths with delay cells. At the fast corner the worst hold is on the TEST_EN synchronizer. The flow takes about a minute. The planted fault was applied to a scratch copy with `patch -p1` and gave `failures = 349` there; in the clean-clone CI run of commit 6e1a854, signoff's own fault run read the same 349 failures and counted it caught.
