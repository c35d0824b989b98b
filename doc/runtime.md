# Run time

Every transient runs ngspice's KLU solver with a 100 ps maximum step (`tran 20p STOP START 100p`),
set for the whole configuration by `options = "klu"` under [spice]. A bench keeps a finer step only
where a coarser one moved its figures: the sine keeps 20 ps, both comparator benches keep 10 ps, and
bias_start keeps Sparse 1.3 (`.option sparse`), because KLU stalls it. Each bench's `minutes` in
signoff/gunsol.toml leaves at least twice its CPU time on a host three times slower than this one.

## Before and after the solver change

Each bench was run at tt and ss_cold with `signoff sim signoff/gunsol.toml BENCH --corner
tt,ss_cold` on commit 5b6abb7 (Sparse, the old steps) and on the same tree with KLU and the new steps,
on this 8-core host, both with the extracted comparator array and the frontend's schematic. The
ramp ran at 200 MS/s with its three mismatch samples (`--at fclk_mhz=200`). CPU seconds are each
ngspice process's user and system time, read from /proc every 2 s, so they do not depend on how
loaded the host was (it was loaded). The before codes runs finished before that reading began, and
their times are wall times on an idle host.

| Bench | CPU s a run, before | CPU s a run, after | Figures |
|---|---|---|---|
| codes | 186 to 189 | 69 | all 81 codes identical at both corners, span identical |
| ramp, 200 MS/s, 3 samples | 559 to 589 (tt), 733 to 764 (ss_cold) | 210 to 234 (tt), 211 to 244 (ss_cold) | 5 of 6 records identical; tt sample 3 has one code of 257 moved (see below) |
| sine | 241 to 244 | 236 (20 ps kept) | all codes identical at 20 ps; at 100 ps or 50 ps two codes moved at tt (88 to 104 s) |
| comparator | 53 to 58 | 16 to 29 (10 ps kept) | resolve_ns, t_late_ns, t_early_ns within 0.07%; at 100 ps they moved by 1.8 to 6% |
| array comparator | 63 to 67 | 8 to 9 (10 ps kept) | resolve_ns 1.77564 against 1.77551 ns (ss_cold), 1.13846 against 1.13859 ns (tt) |
| frontend | 91 to 131 | 67 to 97 | thresholds, gain, headroom, span identical; bandwidth 628.1243 against 628.1241 MHz |
| bias_start | 22 to 23 | 23 (Sparse kept) | identical; under KLU it failed at ss_cold and had not ended after 30 minutes at tt |
| testmode | 170 | 39 to 40 | three frames, no wrong word, both corners |
| wake, 3 samples | 138 to 150 | 58 to 69 | wake_ns 22.5 ns in all six runs, NBIAS at the release within 0.3 uV |
| pd | 128 to 143 | 47 to 48 | the idle current at tt and ss_cold (not judged there) moved from 0.023 to 0.034 uA and from 0.025 to 0.029 uA |
| model | 141 to 144 for the frontend runs | 61 to 64 | sndr_db 25.97 and 25.96 dB, identical |
| agreement | 527 to 542 for the ramp, 105 to 109 for the frontend | 221 to 227 and 99 to 102 | transition_error_mv 3.175 to 3.275 (tt), 2.675 to 2.875 (ss_cold) |

The one ramp code that moved sits at 151.56 mV in tt sample 3, where mismatch puts comparator 11's
threshold within numerical noise of that step. It read 10 before and 11 after, at 100 ps and at
50 ps alike, which moves that sample's INL from 0.164 to 0.137 LSB and leaves its DNL at 0.215 LSB.
Only a 20 ps step would keep it, at three times the CPU, so the ramp keeps 100 ps. The 250 MS/s ramp,
the pd bench at ff_hot and the flow were not part of this comparison. The pd bench was then
rewritten to enter power-down from operation.

## CI

The drawn frontend made every converter bench about three times as costly again, because Magic's
extraction holds 585 devices (every finger of a preamplifier pair on its own) against 140 in the
schematic, with their wiring capacitance. The converter's benches now read the same extraction with
the parallel fingers of each transistor merged into one device with m and mult (186 devices, every
capacitor kept, doc/layout.md). Both columns come from a clean-clone `.ci/run` on this 8-core host,
eight runs at a time: before, commit 220fcd8 with every finger; after, commit d42024d with the
merged fingers. The after column is each ngspice process's user and system time, read from /proc
every 2 s during the run; the before column is the one this file gave for the run of 220fcd8.

| Bench | Runs | CPU s a run, every finger (220fcd8) | CPU s a run, merged (d42024d) | minutes |
|---|---|---|---|---|
| ramp, 200 MS/s, mismatch | 9 | 607 to 702 | 272 to 397 | 75 |
| ramp, 250 MS/s, mismatch (stretch) | 9 | 293 to 601 | 241 to 329 | 75 |
| agreement (block runs, transistor ramp) | 3 | 111 to 206 for the frontend, 534 to 598 for the ramp | 65 to 106 for the frontend, 276 to 364 for the ramp | 90 |
| pd | 2 | 501 to 541 | 289 to 311 | 55 |
| sine | 3 | 340 to 412 | 208 to 252 | 45 |
| frontend | 4 | 154 to 235 | 188 to 256 | 30 |
| codes | 3 | 196 to 218 | 94 to 152 | 25 |
| model (block runs) | 3 | 120 to 184 for the frontend | 64 to 117 for the frontend, 22 to 41 for each other run | 25 |
| testmode | 3 | 152 to 171 | 55 to 63 | 20 |
| wake, mismatch, and wake_phase | 9 and 9 | 57 to 120, and 90 to 161 | 48 to 90, and 53 to 86 | 20 |
| bias_start | 3 | 135 to 148 | 36 to 38 | 15 |
| comparator | 4 | 22 to 27 | 23 to 41 | 5 |
| array comparator (signoff/gunsol_array.toml) | 3 | | 15 to 17 | 5 |
| frontend_alone (signoff/gunsol_frontend.toml) | 3 | | 42 to 52 (every finger) | 10 |

The frontend bench did not get cheaper in this run, and why was not looked into. Its `minutes`
went from 25 to 30, so that its longest run, 256 s, still has twice its time on a host three times
slower.

In the run of d42024d the spec check of signoff/gunsol.toml took 1,548 s of wall time and its fault
check 339 s, the array's and the frontend's configurations about 40 and 75 s, and the whole `.ci/run`
34.9 minutes (2,091 s from the clone to the last test), against 2,770 s for the spec check alone
and about an hour in the run of 220fcd8. ngspice used 13,100 CPU seconds in all, 11,900 of them
in the spec check, which kept the eight cores busy for its whole length. That is under the
40-minute bound and over the 25-minute aim; the aim stays in signoff/pending. A later clean-clone
run of 3bf4bd5, with only documents, plot titles and time-outs changed, took 30.2 minutes (1,810 s;
spec check 1,345 s, faults 290 s) without the CPU reading, and gave every figure of values.csv
identical. On a host three times
slower per core the same run would need about 39,000 CPU seconds, about 85 minutes of simulation
on eight cores, and every bench's time-out leaves twice its run there.

Merging reached the same figures where no mismatch enters: at tt the codes bench gave the same 17
code transitions at the same times, and the frontend bench the threshold error, gain, bandwidth and
headroom that doc/layout.md gives with every finger, to the digits given there.
The ramp and wake figures with mismatch moved, because a merged device takes one mismatch draw
where its fingers took one each, with the same spread; the datasheet's rows are from the run of
d42024d.

## Drawn support blocks

Drawing the bias, pdshift and clkgen added 75, 10 and 21 devices to every converter bench in place
of their schematics' 33, 10 and 6. The converter's benches read the bias with its parallel fingers
merged (40 devices), as they read the frontend, and the other two as Magic extracts them, which cost
the codes bench about 1% at tt (`signoff sim`, 83 and 84 CPU s with and without the drawn clkgen).
The table gives each bench's CPU seconds a run, read from /proc every 2 s during three clean-clone
`.ci/run`s on this 8-core host: d42024d, before the support blocks were drawn (from the section
above); 71f770d, with every block drawn; and b18d79d, which differs from 71f770d only in the
comparator bench's capture flop, taken from the kit's layout. Between the last two runs the same
host became 2.6 to 2.9 times slower per CPU second on every bench, so the b18d79d column stands for
the slower host that the time-outs are sized for. The sampler missed one pd run and one frontend
run of 71f770d.

| Bench | Runs | d42024d | 71f770d | b18d79d | minutes |
|---|---|---|---|---|---|
| ramp, 200 MS/s, mismatch | 9 | 272 to 397 | 220 to 259 | 633 to 696 | 75 |
| ramp, 250 MS/s, mismatch (stretch) | 9 | 241 to 329 | 205 to 230 | 653 to 748 | 75 |
| agreement, frontend and ramp runs | 3 and 3 | 65 to 106, 276 to 364 | 21 to 168, 217 to 258 | 58 to 391, 514 to 570 | 90 |
| pd | 2 | 289 to 311 | 221 | 593 to 608 | 55 |
| sine | 3 | 208 to 252 | 194 to 200 | 511 to 569 | 45 |
| frontend | 4 | 188 to 256 | 108 to 267 | 285 to 600 | 30 |
| codes | 3 | 94 to 152 | 81 to 84 | 238 to 243 | 25 |
| model, frontend runs and others | 3 and 9 | 64 to 117, 22 to 41 | 27 to 179, 18 to 29 | 48 to 378, 48 to 65 | 25 |
| testmode | 3 | 55 to 63 | 45 to 66 | 105 to 113 | 20 |
| wake, mismatch, and wake_phase | 9 and 9 | 48 to 90, 53 to 86 | 44 to 70 | 98 to 158 | 20 |
| bias_start | 3 | 36 to 38 | 33 to 36 | 54 to 60 | 15 |
| comparator | 4 | 23 to 41 | 17 to 37 | 57 to 64 | 5 |
| array comparator (signoff/gunsol_array.toml) | 3 | 15 to 17 | 11 to 12 | 33 to 35 | 5 |
| frontend_alone (signoff/gunsol_frontend.toml) | 3 | 42 to 52 | 40 to 49 | 113 to 120 | 10 |
| bias_alone (signoff/gunsol_bias.toml) | 3 | | 11 | 24 to 26 | 2 |
| pdshift_alone (signoff/gunsol_pdshift.toml) | 3 | | 2 to 3 | 4 to 6 | 1 |
| clkgen_alone (signoff/gunsol_clkgen.toml) | 3 | | 23 to 25 | 59 to 61 | 4 |

Every bench's minutes still hold at least twice its b18d79d time; the tightest is the frontend
bench, whose 600 s at ss_cold is a third of its 30 minutes. The three new configurations' minutes
were set from their first runs on the faster host, at least twice their time on a host three times
slower.

.ci/run now starts the converter's configuration and runs the five block configurations one after
another beside it, so their DRC, LVS and short benches take cores that the converter's last long
runs leave idle. In the run of 71f770d the whole `.ci/run` took 28.4 minutes (1,636 s from the clone
to the tests; the converter's spec check 1,293 s and its faults 298 s), and ngspice used about
10,700 CPU seconds, under the 40-minute bound and over the 25-minute aim. In the run of b18d79d on
the slowed host it took 68.8 minutes (4,037 s to the tests; spec check 3,326 s, faults 646 s; the
block configurations' spec checks 11 to 174 s each) with about 27,600 CPU seconds of ngspice, inside
CI's 120 minutes. Both runs ended SIGNOFF PASS on all six configurations with 234 tests passed. Their
summary tables (worst, least and greatest of every row) agree except in the comparator bench's four
rows, which the capture flop from the kit's layout moved by 6 ps at most (resolve time at ss_cold
1.8779 and 1.8822 ns).
A last clean-clone run of 6b01585, which draws the T routes from one include, builds the extracted
netlists through one Makefile recipe and gives the frontend bench its worked reference metal, took
60.5 minutes on the slowed host (3,549 s to the tests; spec check 2,868 s, faults 623 s) and ended
SIGNOFF PASS on all six configurations with 234 tests passed. Its values differ from those of
b18d79d only in the frontend bench's rows.
