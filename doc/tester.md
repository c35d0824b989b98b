# Tester procedure

On a tester only D[3:0] is visible, and the encoder's bubble correction hides a comparator that trips late as long as its neighbours are right. The test mode therefore sends the raw thermometer word on TEST_SDO, and post/tester.tcl turns a slow ramp read that way into the fifteen trip points, DNL and INL.

## Readout

TEST_EN passes a two-flop synchronizer in the encoder. We number the CLK rising edges from 0 at the first edge at which TEST_EN is high. The encoder loads the uncorrected word, with a start bit in front, at edge 2 and then every 16 edges, and shifts it out MSB first.

| TEST_SDO after edge | Bit |
|---|---|
| 2 + 16m | start bit (1) |
| 3 + 16m ... 17 + 16m | T15 ... T1 of frame m |

The word of frame m is T as the comparators sampled it at edge 16m, so the input that belongs to frame m is the one at edge 16m, not the one at the readout. Frames follow back to back, so a ramp gives one word every 16 cycles.

## Record

The record is a text file with the header line `vin sdo` and one line a CLK cycle from edge 0 on. Each line holds the differential input in volts at that edge and TEST_SDO (0 or 1) as it stands after that edge. A record must end on a frame boundary (2 + 16M lines for M frames).

## Procedure

    tclsh post/tester.tcl RECORD

prints the trip points (`trip1_mv` to `trip15_mv`) and the largest DNL and INL (`dnl_lsb`, `inl_lsb`). It exits with status 1 and a message when the record is missing or garbled, when the readout stops inside a frame, when a frame has no start bit and when a word is not a thermometer code (a bubble). The procedures can also be sourced.

| Procedure | Returns |
|---|---|
| `gunsol::tester::read_record PATH` | {vins bits} |
| `gunsol::tester::words bits` | one list of 15 bits a frame, T15 first |
| `gunsol::tester::trip_points vins bits` | trip points T1 to T15 in volts |
| `gunsol::tester::linearity trips` | dict with dnl (codes 1 to 14), inl (transitions 1 to 15), dnl_lsb, inl_lsb |

The trip point of comparator k is the midpoint between the highest frame input at which T_k reads 0 and the lowest at which it reads 1. For a clean ramp that is the midpoint between the last frame below the trip and the first above it, whichever way the ramp runs, so the error is at most half the input step between frames. DNL and INL use the same end-point fit as the ramp bench (`gunsol::endpoint_linearity` in post/gunsol_post.tcl), in units of the measured LSB, so INL is zero at transitions 1 and 15.

For example, with comparator 5 tripping 40 mV late at -110 mV, code 4 is 1.8 LSB wide and code 5 is 0.2 LSB wide, so the procedure prints `trip5_mv = -110.00`, `dnl_lsb = 0.8000` and `inl_lsb = 0.8000`. A comparator that trips more than one LSB late leaves a bubble in the word, which the encoder's correction hides from D[3:0]. The procedure rejects such a record and names the frame and its word.

## Verification

tests/tester.test builds its records with an ideal converter of given trip points, framed as the encoder frames them, so each case states its own answer. It checks known trip points and their DNL and INL, the same trip points on a rising and a falling ramp, the late comparator 5 above, a truncated readout, a missing start bit, a bubble and garbled records. Two more cases read the encoder's own readout, with the RTL encoder in Icarus fed by the same ideal converter (tests/cases/tester_readout_tb.sv), on a rising and a falling ramp. The logic bench runs the whole procedure on test-mode ramps of the model around the encoder RTL (doc/logic.md), and the testmode bench reads the frames of the transistor converter with `gunsol::tester::words` at every corner. The procedure has not been run on a transistor ramp in test mode, which would take 16 CLK cycles a step.
