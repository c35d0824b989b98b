# Run time

The figures below come from one run of `.ci/run` on a clean clone of this tree, on this machine's 8
cores, with signoff running one ngspice thread a run and eight runs at a time. For its first 60
minutes that CI run shared the machine with the 30-sample mismatch run and the crossings (a load of
11 to 18 on 8 cores), so its wall time and the runs started in that hour are upper bounds. Each
run's time is taken from its folder (deck written to log closed), so it includes ngspice's start-up
and the post script.

Since the array is drawn, every whole-converter bench simulates its capacitance-only extraction,
about 2,170 wiring capacitors between the comparators' inner nodes. That makes each transient about
1.8 times as costly as with the array's schematic: the codes bench at tt took 6.9 CPU minutes with
the extracted array and 3.9 CPU minutes with `--schematic` (user time of `signoff sim ... codes
--corner tt -j 1`, both measured under load, so both are high). The first circuit, with the array's
schematic and the old bias, measured 4.9 CPU minutes per microsecond on an idle machine.

| Bench | Runs | Transient | Seconds a run, after the machine was free | Seconds a run, under load | CPU minutes per microsecond |
|---|---|---|---|---|---|
| ramp, 200 MS/s, mismatch | 9 | 1.32 us | 1,134 to 1,343 | 1,777 to 2,266 | about 15 |
| ramp, 250 MS/s, mismatch (stretch) | 9 | 1.05 us | 556 to 925 | | about 12 |
| sine | 3 | 0.54 us | 249 to 291 | | about 8.5 |
| codes | 3 | 0.44 us | | 903 to 995 | |
| wake, mismatch | 9 | 0.30 us | 128 to 164 | | about 8.5 |
| pd | 2 | 0.56 us | 130 to 146 | | about 4 |
| comparator | 4 | 27 ns | 61 to 69 | | |
| frontend | 4 | DC, AC and a short transient | 79 to 135 | | |
| bias_start (four runs in one deck) | 3 | 0.6 us, 0.2 us, 11 us and 1 ms | 25 to 26 | | |

The spec check of signoff/gunsol.toml took 4,171 s of wall time, its two planted faults 136 s, and
the whole of signoff/gunsol_array.toml (DRC, LVS, extraction, the array bench at three corners and
the layout fault) about 90 s. The CI script took 73.9 minutes of wall time and 337 CPU minutes
(user time of the whole script), inside CI's 120-minute limit but well over its 30-minute aim. On an
idle machine we expect 45 to 55 minutes, from the runs that did not share it. The ramps are 80% of
the cost, and the stretch ramp at 250 MS/s alone more than a quarter, so a cheaper ramp (a coarser
step between the clock edges, or fewer records saved) is the first thing to try when CI has to
shrink.
