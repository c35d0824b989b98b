# Tester procedure

On a tester only D[3:0] is visible, and the encoder's bubble correction hides a comparator that trips late as long as its neighbours are right. The test mode therefore sends the raw thermometer word on TEST_SDO, and post/tester.tcl turns a slow ramp read that way into the trip points of the comparators it crosses, the bubbles it met and, when every comparator was crossed, DNL and INL.

## Readout

TEST_EN passes a two-flop synchronizer in the encoder. We number the CLK rising edges from 0 at the first edge at which TEST_EN is high at the pin. The encoder loads the uncorrected word, with a start bit in front, two edges after the synchronizer first sees TEST_EN, and then every 16 edges, and shifts it out MSB first. Normally that is edge 2.

| TEST_SDO after edge | Bit |
|---|---|
| s + 16m | start bit (1) |
| s + 1 + 16m ... s + 15 + 16m | T15 ... T1 of frame m |

Here s is 2, or 3 when TEST_EN rises so close to edge 0 that the synchronizer misses that edge. The word of frame m is T as the comparators sampled it at edge s - 2 + 16m, so the input that belongs to frame m is the one at that edge, not the one at the readout. Frames follow back to back, so a ramp gives one word every 16 cycles.

## Record

The record is a text file with the header line `vin sdo` and one line a CLK cycle from edge 0 on. Each line holds the differential input in volts at that edge and TEST_SDO (0 or 1) as it stands after that edge. A record must hold 2 + 16M lines for M frames.

## Procedure

    tclsh post/tester.tcl RECORD

The procedure looks for the first start bit after edges 2 to 17 and reads every whole frame from there. With a late start the last frame is cut short by the end of the record, and it is dropped. The trip point of comparator k is the midpoint between the highest frame input at which T_k reads 0 and the lowest at which it reads 1, taken from that comparator's bits alone. For a clean ramp that is the midpoint between the last frame below the trip and the first above it, whichever way the ramp runs, so the error is at most half the input step between frames. A comparator that toggles near its trip point gets the middle of the band over which it toggles. A comparator that never reads 0, or never reads 1, gets no trip point and is listed as not reached.

A frame has a bubble when its word is not a thermometer code. Each comparator whose bit differs from the nearest thermometer word is counted for that frame. When two thermometer words are equally near, as with two neighbours that trip in reverse order, both comparators are counted, and the trip points show which of the two moved.

The procedure prints, one figure a line:

| Figure | Meaning |
|---|---|
| `frames` | whole frames read |
| `first_start_edge` | s, the edge after which the first start bit came |
| `trip1_mv` ... `trip15_mv` | trip points of the comparators that the ramp crossed |
| `not_reached` | the comparators without a trip point, when there are any |
| `bubble_frames` | frames whose word is not a thermometer code |
| `bubbles1` ... `bubbles15` | frames in which each comparator was counted in a bubble |
| `order_errors` | comparators that trip at or below the one beneath them, each also named on a line of its own |
| `dnl_lsb`, `inl_lsb` | largest DNL and INL, only when all fifteen trip points are there |

When the ramp did not cross every comparator, the last line says in words that DNL and INL are not given and names the comparators. DNL and INL use the same end-point fit as the ramp bench (`gunsol::endpoint_linearity` in post/gunsol_post.tcl), in units of the measured LSB, so INL is zero at transitions 1 and 15. Trip points out of order give a code of negative width, which shows as a DNL below -1.

The procedure exits with status 0 whenever it could read the record, whatever the die did. It exits with status 1 and a message only when the record is unreadable: missing, without its header, with a line that does not parse, truncated inside a frame, without a start bit after edges 2 to 17, or with a frame that lacks its start bit. The procedures can also be sourced.

| Procedure | Returns |
|---|---|
| `gunsol::tester::read_record PATH` | {vins bits} |
| `gunsol::tester::frames bits` | dict with first (s) and words, one list of 15 bits a frame, T15 first |
| `gunsol::tester::words bits` | the words alone |
| `gunsol::tester::ramp_figures vins bits` | dict with frames, first, trips (T1 to T15 in volts, empty where not reached), unreached, bubble_frames, bubbles, out_of_order |
| `gunsol::tester::trip_points vins bits` | the trips alone |
| `gunsol::tester::linearity trips` | dict with dnl (codes 1 to 14), inl (transitions 1 to 15), dnl_lsb, inl_lsb |

## Examples

With comparator 5 tripping 40 mV late at -110 mV, code 4 is 1.8 LSB wide and code 5 is 0.2 LSB wide, so the procedure prints `trip5_mv = -110.00`, `dnl_lsb = 0.8000` and `inl_lsb = 0.8000`, with no bubble.

With comparator 5 at +70 mV it trips at -80 mV, past comparator 6 at -100 mV. A ramp of 5 mV a frame then has four frames (-97.5 to -82.5 mV) that read T6 = 1 and T5 = 0, which the encoder's majority turns into code 6 on D, so D alone would put a late transition on comparator 6. The procedure prints `trip5_mv = -80.00`, `trip6_mv = -100.00`, `bubble_frames = 4`, `bubbles5 = 4`, `bubbles6 = 4`, `order_errors = 1` with the line `Comparator 6 trips at or below comparator 5.`, and `dnl_lsb = 1.4000` (code 5 is -0.4 LSB wide).

## Transistor ramp

`make -j 2 tester-ramp` runs a test-mode ramp of the whole transistor converter (benches/testmode_ramp.sp at tt, extracted comparator array with the other blocks as schematics, KLU, 100 ps maximum step) through trip points 5 and 6 and reads its record with the procedure. The input rises 2 mV a frame from -175 mV over 82 frames, to -13 mV, so the last frame lies more than 40 frames past comparator 6. TEST_EN rises 2 ns after the 21st CLK edge, when the bias has long settled. The bench's post script (post/testmode_ramp.tcl) writes the tester's record beside the transient and prints the boundaries that D crossed, by the same midpoint rule (`d_transition5_mv` is where D goes from 4 to 5).

The target runs twice, each in its own copy of the tree under build/tester_ramp: once as drawn, and once with tests/faults/comparator5_late.patch, which puts a 186 mV source in series with comparator 5's positive input. From a DC sweep of the frontend at tt, that is the differential voltage that comparator 5 sees 70 mV above its trip point. The run goes through signoff/extra/testmode_ramp.toml, which adds the bench to the converter's own configuration. It is kept out of the top of signoff/, because each run takes about 22 minutes of one core and CI runs every configuration there.

| | As drawn | Comparator 5 late |
|---|---|---|
| D | codes 4, 5, 6, 7 in order | codes 4, 5, 6, 7 in order |
| D transitions 5, 6, 7 (mV) | -149.06, -99.31, -49.69 | -100.94, -74.56, -50.19 |
| `frames`, `first_start_edge` | 82, 2 | 82, 2 |
| `trip5_mv`, `trip6_mv`, `trip7_mv` | -150.00, -100.00, -50.00 | -74.00, -100.00, -50.00 |
| `not_reached` | 1 2 3 4 8 to 15 | 1 2 3 4 8 to 15 |
| `bubble_frames` | 0 | 13 |
| `bubbles5`, `bubbles6` | 0, 0 | 13, 13 |
| `order_errors` | 0 | 1 (comparator 6 at or below comparator 5) |
| Exit status | 0 | 0 |

With the fault, frames 38 to 50 (-99 to -75 mV) read T6 = 1 and T5 = 0, and the majority of the encoder turns each into code 5 on D. D alone shows a converter whose transition 5 sits at -101 mV and transition 6 at -75 mV, which points at comparator 6. The frames give comparator 5's own trip point at -74 mV, 76 mV late, with comparator 6 in place. The extra 6 mV against the DC sweep comes from the comparator's own dynamics. Neither run reaches comparators 1 to 4 or 8 to 15, so the procedure says in words that it gives no DNL or INL.

## Verification

tests/tester.test builds its records with an ideal converter of given trip points, framed as the encoder frames them, so each case states its own answer. It checks known trip points and their DNL and INL, the same trip points on a rising and a falling ramp, comparator 5 40 mV late, comparator 5 70 mV late past comparator 6 and comparator 6 70 mV early (bubbles and one order error each), a single flipped bit, a comparator that toggles over 5 mV around its trip point, TEST_EN one cycle late, a ramp that crosses comparators 5 to 7 only, a truncated readout, missing start bits and garbled records. Three more cases read the encoder's own readout, with the RTL encoder in Icarus fed by the same ideal converter (tests/cases/tester_readout_tb.sv), on a rising and a falling ramp and with TEST_EN one cycle late. The logic bench runs the whole procedure on test-mode ramps of the model around the encoder RTL (doc/logic.md), and the testmode bench reads the frames of the transistor converter with `gunsol::tester::frames` at every corner. tests/testmode.test checks the ramp bench's post script on synthetic transients, rising and falling, with a transition moved.
