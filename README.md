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
comparator pitch. The bias, the PD level shifter and the clock generator are drawn too, as the
blocks of the support column that will stand at the macro's left end. Every bench simulates every
analog block from its extracted layout.

## Results

Every figure below comes from ngspice through signoff, with the encoder in d_cosim. Every analog
block (frontend, comparator array, bias, pdshift and clkgen) is simulated from its drawn layout
(capacitance-only extraction) in every bench that contains it, the frontend's and the bias's
parallel fingers merged into one device each, so every converter figure is marked "extracted". The
comparator benches load each T with an estimated 40 um route to the encoder plus its capture flop,
extracted from the kit's layout, because the macro is not assembled yet. Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C, low). Ramp,
wake and their rows use three fixed-seed mismatch samples at each corner.

| Row | Limit | Worst over corners and samples | Where | Netlist |
|---|---|---|---|---|
| Wrong codes at the 16 code centres | 0 | 0 | every corner | extracted |
| DNL, 256-step ramp, 200 MS/s, mismatch | 0.5 LSB | 0.25 LSB | ss_cold | extracted |
| INL, 256-step ramp, 200 MS/s, mismatch | 0.5 LSB | 0.20 LSB | tt | extracted |
| DNL at 250 MS/s (stretch) | 0.5 LSB | 0.25 LSB | ss_cold | extracted |
| Largest sine error, 96.875 MHz, 64 codes | 1 LSB | 1 LSB | every corner | extracted |
| Wake from zero bias to 16 correct codes, mismatch | 100 ns | 22.5 ns | every corner | extracted |
| Wake with the release 0.2, 1.2 and 4.0 ns after CLK rises | 100 ns | 26.0 ns | ss_cold | extracted |
| VDDA current in power-down, CLK running, settled | 5 uA | 0.78 uA | ff_hot | extracted |
| Current into REFP in power-down | 1 uA | 0.0002 uA | ff_hot | extracted |
| VDDA power at 200 MS/s | 8 mW | 4.18 mW | tt | extracted |
| Comparator resolve time at 5 mV, in the converter with clkgen | 2.0 ns | 1.88 ns | ss_cold | extracted, estimated T route |
| Comparator of the array alone (signoff/gunsol_array.toml) | 2.0 ns | 1.94 ns | ss_cold | extracted, estimated T route |
| Frontend crossings alone (signoff/gunsol_frontend.toml) | 10 mV | 6.1 mV | ff_hot | extracted |
| Ladder span with the worked reference path | 0.99 | 0.99316 | ff_hot | extracted, metal worked by hand |
| NBIAS 35 ns after release, bias alone (signoff/gunsol_bias.toml) | +-3 mV | 2.19 mV | ff_hot | extracted |
| pdshift static current, supplies 0.36 V apart (signoff/gunsol_pdshift.toml) | 50 nA | 3.5 nA | ff_hot | extracted |
| CLK to CLKC delay, clkgen alone (signoff/gunsol_clkgen.toml) | 300 ps | 206 ps | ss_cold | extracted |
| CLKC edge, 20 to 80%, clkgen alone | 80 ps | 75.4 ps | ss_cold | extracted |
| DRC and LVS of the array, frontend, bias, pdshift and clkgen | clean, matched | clean, matched | | layout |
| Bias start-up (PD release, 10 us and 1 ms ramps) | 50 ns | 24.7 ns | ss_cold | extracted |
| NBIAS 35 ns after a long and a 10 ns sleep, in the converter | +-3 mV | 1.27 and -1.14 mV | ss_cold | extracted |
| SNDR near Nyquist, 0.95 of full scale | 22 dB | 25.84 dB | ss_cold | model from extracted blocks, see below |
| Model transitions against the transistor ramp | 10 mV | 2.98 mV | tt | model and extracted, see below |
| Failed checks of the encoder bench around the model | 0 | 0 | | RTL and model, Icarus |
| Unknown outputs after reset | 0 | 0 | | RTL, Icarus |
| Encoder setup slack, ss_n40C_1v60 and ff_n40C_1v95, 5 ns, 5% derate | 0 ns | 0.524 ns | ss_n40C_1v60 | routed encoder |
| Encoder hold slack, same corners | 0 ns | 0.203 ns | ff_n40C_1v95 | routed encoder |
| Router violations of the encoder | 0 | 0 | | routed encoder |
| Test-mode words on TEST_SDO at a DC input, three frames | 0 wrong | 0 wrong | every corner | extracted |

The table is from one run of `.ci/run` on a clean clone of commit 6b01585, which ended SIGNOFF PASS
on all six configurations, every planted fault caught, and 234 project tests passed. Its figures are
those of the earlier run of b18d79d but for the frontend bench, whose reference metal went from
0.9 and 1.1 Ohm to the worked 0.94 and 1.08 Ohm (span at ff_hot 0.99316 in both).
doc/datasheet.md gives every row at every corner, doc/layout.md each drawn block with its own
figures, and doc/runtime.md the run time. The clean-clone run of 71f770d, which differs only in the
comparator bench's capture flop, took 28.4 minutes on this host, under the 40-minute bound, and the
run of b18d79d took 68.8 minutes and that of 6b01585 60.5 minutes after the same host had become
2.6 to 2.9 times slower per CPU second, inside CI's 120 minutes. The 25-minute aim is missed, and signoff/pending lists it.

Outside CI, `make crossings` ran each block's shortest bench at the other pairings of process,
supply, temperature, input common mode and passives (doc/crossings.md), and `make mismatch` ran 30
ramp samples and 10 wake samples at tt (doc/mismatch.md), both on commit 53c8070 with the extracted
frontend and array and the other blocks' schematics. Every converter row held at every crossing, and
the worst of the 30 ramp samples read 0.27 LSB of DNL and 0.28 LSB of INL. Once the bias was drawn,
its bench and the wake at ss and 125 C were run again at the crossings (commit 6402e22, every analog
block extracted), and the wake held there. The frontend's gain and bandwidth budgets, the tail
headroom of the dummy preamplifiers and the bias's NBIAS settling miss at some crossings, which
signoff/pending lists. The bias's kick is sized for today's NBIAS load, about 0.25 pF of tail
gates and the 20 fF route estimate of gunsol_core: with the
plan's full 1.5 pF on NBIAS (1.25 pF added to the release and short-sleep runs of a copy of the
bias_start deck, run outside signoff and not kept, extracted bias), NBIAS is 7.0 to 9.8 mV above
its settled value 35 ns after release, against 3 mV, which signoff/pending lists too.

The ladder draws 90 to 111 uA from the reference (REFP to REFN) in conversion over the corners
(row reference_current of the same CI run of b18d79d, every analog block extracted), which the
datasheet lists apart from VDDA.

## Use

The project needs `signoff`, this machine's sign-off command, besides xschem, Magic, ngspice with
its vlnggen script, Verilator, Icarus Verilog, the PDK's OpenROAD flow under $FLOW_HOME, tclsh and
gnuplot (Debian's gnuplot-nox, which .ci/run and `make plots` install when it is missing). `signoff run` ends on one verdict line, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its
reason.

Build the netlists, the drawn blocks with their extractions and the encoder library, then run the
codes bench at the typical corner:

    make all && signoff sim signoff/gunsol.toml codes --corner tt

Run the project's own tests (the transient measurements, the bias start-up measurement, the SNDR
and agreement measurements with the model in Icarus, the tester procedure, the flow's report reader,
the plot generator and the datasheet's table):

    make test

After a whole `signoff run signoff/gunsol.toml`, `make plots` redraws the datasheet's plots in doc/
from its run folders, and `tclsh doc/datasheet_rows.tcl "RUN"` refills the datasheet's row table from
its values. A tester reads a test-mode ramp with `tclsh post/tester.tcl RECORD`.

CI (`.ci/run`) builds everything from source and runs `signoff run` on every configuration in
signoff/: gunsol.toml (the whole converter at every corner), and one for each drawn block with its
DRC, LVS and one row on the block alone, gunsol_array.toml (the extracted comparator),
gunsol_frontend.toml (the crossings of the frontend), gunsol_bias.toml (NBIAS 35 ns after release),
gunsol_pdshift.toml (static supply current) and gunsol_clkgen.toml (CLK to CLKC delay and CLKC
edge). The block configurations run one after another beside the converter's, which takes the
longest. CI then draws the datasheet's plots from the converter's run, prints signoff/pending and
runs `make test`.

Two longer runs stay out of CI and are recorded in doc/: `make crossings` runs each block's
shortest bench where the specification's ranges cross (doc/crossings.md), and `make mismatch`
runs the ramp with 30 fixed-seed mismatch samples and the wake with 10 at tt (doc/mismatch.md).
Both were last run on commit 53c8070, with the extracted frontend and array. `make tester-ramp` runs a test-mode ramp of the
transistor converter through trip points 5 and 6, as drawn and with comparator 5 planted 70 mV late,
through signoff/extra/testmode_ramp.toml, and reads both records with the tester (doc/tester.md).
`make layout-png` redraws the pictures of the drawn blocks in doc/ from their GDS.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: ladder, preamplifier, interpolation, comparator, clock gate, PD level shifter, bias |
| spice/ | Hand-written levels above them: frontend, comparator array, core, macro with the encoder |
| layout/ | Magic Tcl scripts that draw the comparator array, the frontend, the bias, the PD level shifter and the clock generator, their shared drawing primitives, the finger merge and the script that plots them |
| rtl/ | Encoder, its d_cosim wrapper and the real-number model |
| benches/ | ngspice decks, one a bench, and the SystemVerilog testbenches of the model and logic benches |
| post/ | Tcl measurements on the benches' transient records, the tester procedure and the plot generator |
| model/ | Commands of the model and agreement benches and their shared library |
| logic/ | Command of the logic bench and its record checks |
| flow/ | The encoder's flow configuration, SDC and report reader |
| tests/ | tcltest files and the planted faults |
| signoff/ | Limits of the specification (locked copy), the converter's and each drawn block's configuration, and the pending list |
| doc/ | Datasheet, design review, design failures, port orders, model, logic, tester, layout, crossings, mismatch, run time, plots |
