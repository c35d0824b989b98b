# Run time

The figures below come from one run of `.ci/run` on a clean clone of commit 6e1a854, on this
machine's 8 cores with nothing else running on them, with signoff running one ngspice thread a run
and eight runs at a time. Each run's time is taken from its folder (first file written to last file
closed), so it includes ngspice's start-up and the post script.

Since the array is drawn, every whole-converter bench simulates its capacitance-only extraction,
about 2,170 wiring capacitors between the comparators' inner nodes. That makes each transient about
1.8 times as costly as with the array's schematic: the codes bench at tt took 6.9 CPU minutes with
the extracted array and 3.9 CPU minutes with `--schematic` (user time of `signoff sim ... codes
--corner tt -j 1`, both measured under load, so both are high).

| Bench | Runs | Transient | Seconds a run |
|---|---|---|---|
| ramp, 200 MS/s, mismatch | 9 | 1.32 us | 745 to 977 |
| ramp, 250 MS/s, mismatch (stretch) | 9 | 1.05 us | 672 to 834 |
| agreement (block runs, model ramp, transistor ramp) | 3 | 1.32 us and block runs | 974 to 1,021 |
| sine | 3 | 0.54 us | 360 to 399 |
| codes | 3 | 0.44 us | 224 to 262 |
| model (block runs and the model's sine) | 3 | DC, AC, three comparator staircases | 168 to 227 |
| testmode | 3 | 0.28 us | 176 to 193 |
| wake, mismatch | 9 | 0.30 us | 172 to 213 |
| pd | 2 | 0.56 us | 149 to 160 |
| frontend | 4 | DC, AC and a short transient | 94 to 166 |
| flow (the encoder through the stock flow) | 1 | | 83 |
| comparator | 4 | 27 ns | 62 to 67 |
| bias_start (four runs in one deck) | 3 | 0.6 us, 0.2 us, 11 us and 1 ms | 30 to 34 |
| logic (Icarus) | 1 | | under 10 |

The spec check of signoff/gunsol.toml took 3,332 s of wall time and its four planted faults 363 s.
The whole of signoff/gunsol_array.toml (DRC, LVS, extraction, the array bench at three corners and
the layout fault) took about two minutes. The CI script reached `make test` after 3,830 s (64
minutes), inside CI's 120-minute limit but over its 30-minute aim. A second clean-clone run, on
commit a13ac3d, reached `make test` after 3,456 s (58 minutes) with the same figures in every row. The ramps are more than half of
the cost, and the stretch ramp at 250 MS/s alone about a third, so a cheaper ramp (a coarser step
between the clock edges, or fewer records saved) is the first thing to try when CI has to shrink.

