# Real-number model

The model (rtl/gunsol_model.sv) stands for the analog path of the converter, from the differential
input to the fifteen comparator outputs, and drives the real encoder RTL. It is a handful of
equations. The input v passes one pole at the preamplifier's -3 dB bandwidth, which gives vf. At
every rising CLK edge comparator k compares its own input, gain_k x (vf - threshold_k), with its
offset offset_k, both at the comparator input, so the transition of code k sits at
threshold_k + offset_k / gain_k at the converter input. The decisions form the net
`thermometer[15:1]`, which the encoder captures at the next edge, so the sample taken at edge n is
on `code` after edge n + 3, as in the transistor converter. A testbench can force a bubble into
that net.

| Port | Direction | Type | Function |
|---|---|---|---|
| clk | input | logic | Sample clock, decisions on the rising edge |
| rst_n | input | logic | Encoder reset, active low, asynchronous |
| test_en | input | logic | Encoder test mode |
| vin | input | real | Differential input INP - INN in volts |
| code | output | logic [3:0] | D[3:0] |
| test_sdo | output | logic | TEST_SDO |

Without the plusarg `+gunsol_params=FILE` the model is the ideal converter, with threshold_k at
-0.40 + 0.05 k V, no offsets and no pole. A parameter file holds one value a line, and every value
must be given exactly once, or the model stops with `$fatal` before time advances. Lines starting
with `#` are comments.

| Line | Unit | Meaning |
|---|---|---|
| `bandwidth_hz F` | Hz | -3 dB bandwidth of preamplifier 5 at its crossing, AC run |
| `threshold K F` | V | zero crossing of comparator K's input in the DC sweep, at the converter input |
| `gain K F` | V/V | slope of comparator K's input at that crossing, over +-5 mV |
| `offset K F` | V | trip point of comparator K at its own input |

The input is held between its changes, so the pole is advanced exactly from one change to the next
instead of on a time step. The testbench (benches/model_tb.sv) changes the input every 10 ps, half a
step off the clock grid so that no change meets an edge. Its plusargs choose a coherent sine or a
ramp held for one clock period around each sample, and it writes one line a sample (`vin code`,
the input at the edge and the code that it gives).

## Parameters from block simulations

model/model_lib.tcl makes the parameters at the corner of the run, in the run folder, from three
ngspice decks on the corner header and cells that signoff hands to the bench.

- The circuit of the frontend bench (ladder and frontend on the 10 Ohm and 10 pF reference, the
  real pdshift and bias, the comparator array as load with CLKC held low) is taken from
  benches/frontend.sp itself. A DC sweep of the input from -0.45 to 0.45 V in 5 mV steps gives
  every comparator's crossing and slope. An operating point at comparator 8's crossing gives the
  output common mode, and an AC run there gives the gain and bandwidth of preamplifier 5.
- The extracted comparator array, clocked through gunsol_clkgen at 200 MS/s with its inputs at that
  common mode through 100 Ohm, gets three staircase runs. Each gives every comparator nine points
  in ascending order across its interval, one decision a cycle after two priming decisions below
  it, and the next run searches between the last point that read 0 and the first that read 1. The
  search starts at +-30 mV at the comparator input and ends 0.06 mV wide.

Within a few tens of microvolts of the trip point the previous decision can still tip the next one,
so a stage may read 1 and then 0 again. We take the interval from the point below the first 1 to the
point above the last 0, and fail the run if that region is wider than 1 mV. A first stage that
trips outside +-30 mV also fails.

No mismatch is applied, so the offsets are the systematic ones of the drawn array. They are about
0.6 mV on the comparators fed straight by a preamplifier, within 0.3 mV on those fed by a midpoint,
and +1.7 and -2.0 mV on comparators 1 and 15 at tt, which sit next to the end dummies.

## Benches

| Bench | Command | Figures |
|---|---|---|
| model | `tclsh model/model.tcl` | sndr_db, with gain_db, bw_mhz, threshold_error_mv and input_offset_mv from the block runs |
| agreement | `tclsh model/agreement.tcl` | transition_error_mv, and transitions.txt in the run folder |

The model bench runs a 97.2 MHz sine (1991 cycles in 4096 samples at 200 MS/s) at 0.38 V, 0.95 of
the full scale, after 16 cycles of warm-up. Coherent sampling puts the whole sine in one DFT bin,
so SNDR is that bin's power over the variance of the codes less that power. An ideal 4-bit
quantizer of the same sine reads 25.98 dB.

The agreement bench makes the same parameters and then runs two ramps. The model's ramp has 8,000
steps of 0.1 mV, and its transitions must land within 0.2 mV of threshold_k + offset_k / gain_k, or
the bench fails. The transistor ramp is the deck of the ramp bench (256 steps, one sample at each
step centre), run through the same corner header and cells. Both ramps place transition k at the
step boundary below the first sample counted at code k or above, from the code histogram, so a
transistor transition is placed within 1.6 mV and a model transition within 0.05 mV.
transition_error_mv is the largest difference over the fifteen, and transitions.txt lists both
(`k model_mv transistor_mv`) for the datasheet.

## Results

The table below comes from `signoff sim signoff/gunsol.toml BENCH --corner CORNER` on the tree
before the frontend and the support blocks were drawn. Its parameters come from the schematic leaf
cells and the extracted comparator array, and the SNDR and the model's transitions from the model
in Icarus with those parameters. The transistor ramp simulates the schematic leaf cells with the
extracted array. With every analog block drawn and extracted, the clean-clone CI run of b18d79d
read sndr_db 25.84 to 25.90 dB and transition_error_mv 1.80 to 2.98 mV over the three corners
(doc/datasheet.md).

| Corner | sndr_db (model) | Preamplifier gain | Bandwidth | Largest threshold error | Largest offset at the input | transition_error_mv |
|---|---|---|---|---|---|---|
| tt | 25.97 | 9.03 dB | 628 MHz | 5.6 mV | 0.73 mV | 3.18 |
| ss_cold | 25.96 | 8.30 dB | 606 MHz | 5.1 mV | 0.68 mV | 2.68 |
| ff_hot | 25.98 | 9.78 dB | 638 MHz | 6.4 mV | 0.78 mV | 1.80 |

At tt the transistor ramp places transitions 1 and 15 about 3 mV further out than the model, and
every other transition within 1.7 mV. At ss_cold the end transitions differ by 2.7 and 2.6 mV, and
at ff_hot no transition by more than 1.8 mV. The model bench took 2.5 minutes at tt and the
agreement bench 14 minutes, 11 of them in the transistor ramp (about 13 minutes at the other two
corners, run side by side).

The model's SNDR stays within 0.02 dB of the ideal quantizer's, because the thresholds are a few
millivolts off and the pole lowers the 97 MHz sine by about 1%. What the model leaves out is
the comparators' noise, metastability, aperture and kickback, and mismatch, which no model or
agreement run applies.

## Planted fault

tests/faults/ladder_segment_narrow.patch places ladder segment R6 with the 0.69 um res_high_po of the
preamplifier loads, in the ladder's schematic and in the layout alike, so that LVS passes. The thresholds then spread away from comparator 8, by up to 77 mV, and the model
bench read 17.45 dB at tt against the 22 dB of row sndr (a scratch copy of this tree with the patch
applied, `make all`, then the model bench at tt). In the clean-clone CI run of commit 6e1a854,
signoff's own fault run read 17.2 to 17.87 dB over the three corners and counted the fault caught.
