# Gunsol

Gunsol is a 4-bit, 200 MS/s flash ADC hard macro in SKY130 for a time-of-flight ranging chip. The
chip wakes it for an echo burst and then puts it back to sleep, so the converter goes from zero bias
to correct codes within 100 ns and draws well under a microamp of VDDA in power-down, over -40 to
125 C and 1.62 to 1.98 V.

```
 REFP ──┬─ ladder r10 ... r0 ─┬── REFN        (PMOS switch at REFP opens in power-down)
 INP ───┼──► 11 preamplifiers ───► interpolation and averaging ───► 15 comparators ──► T[15:1]
 INN ───┘        ▲ NBIAS                                                ▲ CLKC
           bias (beta multiplier, level-sensitive start-up,       clkgen (static CLK gate,
                 release kick, power-down)                        buffer)
                 ▲ PDA, PDA_B ◄── pdshift ◄── PD                        ▲ CLK
 T[15:1] ──► encoder (capture, bubble correction, Gray, binary) ──► D[3:0]
```

The reference ladder splits 0.5 V into ten 50 mV segments. Eleven resistor-loaded NMOS
preamplifiers of about 9 dB sit on alternate thresholds, with a dummy at each end, and resistor
chains interpolate their outputs by two into fifteen zero crossings. Fifteen double-tail dynamic
comparators sample them on the rising CLK edge and hold their decisions in SR latches, and the
SystemVerilog encoder turns the thermometer word into a binary code three CLK cycles after the
sample. The wake is fast because the bias has a start-up circuit that acts whenever the loop carries
no current, plus a 150 uA kick at PD release into an NBIAS node loaded by only 0.25 pF of tail gates.
The fifteen comparators are drawn in Magic as one array with an end dummy on each side and a
balanced CLKC tree, and the frontend as one row of eleven preamplifiers over the ladder at twice the
comparator pitch. Every bench simulates their extracted layouts.

## Results

Every figure below comes from ngspice through signoff, with the encoder in d_cosim. The frontend
(ladder, preamplifiers, interpolation) and the comparator array are simulated from their drawn
layouts (capacitance-only extraction) in every bench that contains them, and the bias, pdshift and
clkgen from their schematics, so the whole-converter figures are marked "extracted". The comparator
benches load each T with an estimated 40 um route to the encoder plus its capture flop, because the
macro is not assembled yet. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 125 C, low). Ramp, wake and their rows use three fixed-seed
mismatch samples at each corner.

| Row | Limit | Worst over corners and samples | Where | Netlist |
|---|---|---|---|---|
| Wrong codes at the 16 code centres | 0 | 0 | every corner | extracted |
| DNL, 256-step ramp, 200 MS/s, mismatch | 0.5 LSB | 0.28 LSB | ss_cold | extracted |
| INL, 256-step ramp, 200 MS/s, mismatch | 0.5 LSB | 0.35 LSB | ss_cold | extracted |
| DNL at 250 MS/s (stretch) | 0.5 LSB | 0.28 LSB | ss_cold | extracted |
| Largest sine error, 96.875 MHz, 64 codes | 1 LSB | 1 LSB | every corner | extracted |
| Wake from zero bias to 16 correct codes, mismatch | 100 ns | 27.5 ns | ss_cold | extracted |
| Wake with the release 0.2, 1.2 and 4.0 ns after CLK rises | 100 ns | 26.0 ns | ss_cold | extracted |
| VDDA current in power-down, CLK running, settled | 5 uA | 0.58 uA | ff_hot | extracted |
| Current into REFP in power-down | 1 uA | 0.0002 uA | ff_hot | extracted |
| VDDA power at 200 MS/s | 8 mW | 4.19 mW | tt | extracted |
| Comparator resolve time at 5 mV, in the converter with clkgen | 2.0 ns | 1.88 ns | ss_cold | extracted array, estimated T route |
| Comparator of the array alone (signoff/gunsol_array.toml) | 2.0 ns | 1.95 ns | ss_cold | extracted, estimated T route |
| Frontend crossings alone (signoff/gunsol_frontend.toml) | 10 mV | 6.1 mV | ff_hot | extracted |
| Array and frontend DRC and LVS | clean, matched | clean, matched | | layout |
| Bias start-up (PD release, 10 us and 1 ms ramps) | 50 ns | 21.2 ns | ss_cold | bias schematic |
| SNDR near Nyquist, 0.95 of full scale | 22 dB | 25.83 dB | ss_cold | model from extracted blocks, see below |
| Model transitions against the transistor ramp | 10 mV | 2.78 mV | tt | model and extracted, see below |
| Failed checks of the encoder bench around the model | 0 | 0 | | RTL and model, Icarus |
| Unknown outputs after reset | 0 | 0 | | RTL, Icarus |
| Encoder setup slack, ss_n40C_1v60 and ff_n40C_1v95, 5 ns, 5% derate | 0 ns | 0.524 ns | ss_n40C_1v60 | routed encoder |
| Encoder hold slack, same corners | 0 ns | 0.203 ns | ff_n40C_1v95 | routed encoder |
| Router violations of the encoder | 0 | 0 | | routed encoder |
| Test-mode words on TEST_SDO at a DC input, three frames | 0 wrong | 0 wrong | every corner | extracted |

The table is from one run of `.ci/run` on a clean clone of commit d42024d, which ended SIGNOFF PASS
on all three configurations, every planted fault caught, and 228 project tests passed. The converter's
benches read the extracted frontend with the parallel fingers of each transistor merged into one
device (doc/layout.md). doc/datasheet.md gives every row at every corner, and doc/runtime.md the run
time: 34.9 minutes on this host, and 30.2 minutes with the same figures in a later clean-clone run
of 3bf4bd5, under the 40-minute bound and over the 25-minute aim, which signoff/pending lists.

Outside CI, `make crossings` ran each block's shortest bench at the other pairings of process,
supply, temperature, input common mode and passives (doc/crossings.md), and `make mismatch` ran 30
ramp samples and 10 wake samples at tt (doc/mismatch.md), both on commit 53c8070 with the extracted
frontend and array. Every converter row held at every crossing, and the worst of the 30 ramp samples
read 0.27 LSB of DNL and 0.28 LSB of INL. The frontend's gain and bandwidth budgets, the tail headroom
of the dummy preamplifiers and the bias's NBIAS settling miss at some crossings, which
signoff/pending lists. With the budget's full 1.5 pF on NBIAS,
NBIAS was 2.2 mV off at tt and 2.5 mV off at ff_hot 35 ns after release, against 3 mV (a copy of the
bias_start deck with the extra load, run outside signoff and not kept, schematic).

The ladder draws 90 to 111 uA from the reference (REFP to REFN) in conversion over the corners
(row reference_current of the same CI run of d42024d, extracted frontend and array), which the
datasheet lists apart from VDDA.

## Use

The project needs `signoff`, this machine's sign-off command, besides xschem, Magic, ngspice with
its vlnggen script, Verilator, Icarus Verilog, the PDK's OpenROAD flow under $FLOW_HOME, tclsh and
gnuplot (Debian's gnuplot-nox, which .ci/run and `make plots` install when it is missing). `signoff run` ends on one verdict line, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its
reason.

Build the netlists, the drawn comparator array and the encoder library, then run the codes bench
at the typical corner:

    make all && signoff sim signoff/gunsol.toml codes --corner tt

Run the project's own tests (the transient measurements, the bias start-up measurement, the SNDR
and agreement measurements with the model in Icarus, the tester procedure, the flow's report reader,
the plot generator and the datasheet's table):

    make test

After a whole `signoff run signoff/gunsol.toml`, `make plots` redraws the datasheet's plots in doc/
from its run folders, and `tclsh doc/datasheet_rows.tcl "RUN"` refills the datasheet's row table from
its values. A tester reads a test-mode ramp with `tclsh post/tester.tcl RECORD`.

CI (`.ci/run`) builds everything from source, runs `signoff run` on signoff/gunsol.toml (the whole
converter at every corner), on signoff/gunsol_array.toml (DRC, LVS and the extracted comparator
of the drawn array) and on signoff/gunsol_frontend.toml (DRC, LVS and the crossings of the drawn
frontend alone), draws the datasheet's plots from that run, prints signoff/pending and then
runs `make test`.

Two longer runs stay out of CI and are recorded in doc/: `make crossings` runs each block's
shortest bench where the specification's ranges cross (doc/crossings.md), and `make mismatch`
runs the ramp with 30 fixed-seed mismatch samples and the wake with 10 at tt (doc/mismatch.md).
Both were last run on commit 53c8070, with the extracted frontend and array. `make tester-ramp` runs a test-mode ramp of the
transistor converter through trip points 5 and 6, as drawn and with comparator 5 planted 70 mV late,
through signoff/extra/testmode_ramp.toml, and reads both records with the tester (doc/tester.md).
`make layout-png` redraws the pictures of the array and the frontend in doc/ from their GDS.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: ladder, preamplifier, interpolation, comparator, clock gate, PD level shifter, bias |
| spice/ | Hand-written levels above them: frontend, comparator array, core, macro with the encoder |
| layout/ | Magic Tcl scripts that draw the comparator array and the frontend, and the script that plots them |
| rtl/ | Encoder, its d_cosim wrapper and the real-number model |
| benches/ | ngspice decks, one a bench, and the SystemVerilog testbenches of the model and logic benches |
| post/ | Tcl measurements on the benches' transient records, the tester procedure and the plot generator |
| model/ | Commands of the model and agreement benches and their shared library |
| logic/ | Command of the logic bench and its record checks |
| flow/ | The encoder's flow configuration, SDC and report reader |
| tests/ | tcltest files and the planted faults |
| signoff/ | Limits of the specification (locked copy), configuration and the pending list |
| doc/ | Datasheet, design review, design failures, port orders, model, logic, tester, layout, crossings, mismatch, run time, plots |
