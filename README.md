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
no current, plus a 150 uA kick at PD release into an NBIAS node loaded by only 0.27 pF of tail gates.

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice through
`signoff sim` with the encoder in d_cosim. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C,
resistors and capacitors high) and ff_hot (1.98 V, 125 C, low). Ramp, wake and their rows use three
fixed-seed mismatch samples at each corner.

| Row | Limit | Worst over corners and samples | Where |
|---|---|---|---|
| Wrong codes at the 16 code centres | 0 | 0 | every corner |
| DNL, 256-step ramp, 200 MS/s, mismatch | 0.5 LSB | 0.30 LSB | ss_cold, sample 2 |
| INL, 256-step ramp, 200 MS/s, mismatch | 0.5 LSB | 0.25 LSB | ss_cold, sample 2 |
| DNL at 250 MS/s (stretch) | 0.5 LSB | 0.30 LSB | ss_cold, sample 2 |
| Largest sine error, 96.875 MHz, 64 codes | 1 LSB | 1 LSB | every corner |
| Wake from zero bias to 16 correct codes, mismatch | 100 ns | 22.5 ns | tt and ss_cold |
| VDDA current in power-down, CLK running | 5 uA | 0.50 uA | ff_hot, VDDD 1.98 V |
| Current into REFP in power-down | 1 uA | 0.0003 uA | ff_hot |
| VDDA power at 200 MS/s | 8 mW | 3.96 mW | tt |
| Comparator resolve time at 5 mV | 2.0 ns | 1.09 ns | ss_cold |
| Bias start-up (PD release, 10 us and 1 ms ramps) | 50 ns | 25.8 ns | tt |
| SNDR, model | 22 dB | not built | |
| Model transitions against the transistor ramp | 10 mV | not built | |
| Encoder bench, reset test and flow | | not built | |

The table is from one `signoff run signoff/gunsol.toml` of this tree (all rows, all corners,
SIGNOFF OPEN with only the model and logic rows open). The project's own rows in
signoff/gunsol.toml (frontend thresholds, gain, bandwidth, headroom and span, comparator capture
window, clock delay, NBIAS settling) were met in the same run. The comparator's 2.0 ns limit is
set for the extracted layout, which is not drawn yet, so 1.09 ns is a schematic figure.

The ladder draws 100 uA from the reference (REFP to REFN) in conversion, which the datasheet will
list apart from VDDA.

## Use

The project needs `signoff`, this machine's sign-off command, besides xschem, ngspice with its
vlnggen script, Verilator and tclsh. `signoff run` ends on one verdict line, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its
reason.

Build the netlists and the encoder library, then run the codes bench at the typical corner:

    make all && signoff sim signoff/gunsol.toml codes --corner tt

Run the project's own tests (the transient measurements and the bias start-up measurement):

    make test

CI (`.ci/run`) builds everything from source, runs `signoff run signoff/gunsol.toml` at every
corner, prints signoff/pending and then runs `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: ladder, preamplifier, interpolation, comparator, clock gate, PD level shifter, bias |
| spice/ | Hand-written levels above them: frontend, comparator array, core, macro with the encoder |
| rtl/ | Encoder and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| post/ | Tcl measurements on the benches' transient records |
| tests/ | tcltest files and the planted faults |
| signoff/ | Limits of the specification (locked copy), configuration and the pending list |
| doc/ | Design review, design failures, port orders, run time |
