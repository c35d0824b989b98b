# Gunsol

Gunsol is a 4-bit, 200 MS/s flash ADC hard macro in SKY130 for a time-of-flight ranging chip. It wakes from power-down to correct codes within 100 ns and draws a few microamps while asleep, over -40 to 125 C and 1.62 to 1.98 V.

```
 REFP ──┬─ ladder r10 ... r0 ─┬── REFN
 INP ───┼──► 11 preamplifiers ───► interpolation and averaging ───► 15 comparators ──► T[15:1]
 INN ───┘        ▲ NBIAS                                                ▲ CLKC
           bias (beta multiplier, start-up, PD)                  clkgen (PD gate, buffers)
 T[15:1] ──► encoder (bubble correction, Gray, binary, test shift) ──► D[3:0], TEST_SDO
```

## Status

No circuit is built yet. This tree holds the locked limits of the specification, the signoff configuration that includes them, the build and the CI script. Every row of the specification and every block still to be built is listed in signoff/pending with its reason, and no figure has been measured, so there is no table of results yet.

## Use

The project needs `signoff`, the machine's sign-off command, besides xschem, ngspice and tclsh. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Set up and run sign-off at every corner of the limits file:

    make all && signoff run signoff/gunsol.toml

Run the project's own tests:

    make test
