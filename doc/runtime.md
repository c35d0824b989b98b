# Run time

The figures below come from one `signoff run signoff/gunsol.toml` of the schematic on this
machine's 8 cores, with signoff running one ngspice thread a run and eight runs at a time. Each run's
time is taken from its folder (deck written to log closed), so it includes ngspice's start-up and
the post script. With eight runs on eight cores the wall time of a run is close to its CPU time.

The whole converter (about 660 devices and the encoder in d_cosim) costs 5 to 7 CPU minutes for
each microsecond of transient at a 20 ps maximum step. The 250 MS/s ramp is the most expensive per
microsecond, because it has more clock and latch edges in each microsecond.

| Bench | Runs | Transient | CPU seconds a run | CPU minutes per microsecond |
|---|---|---|---|---|
| ramp, 200 MS/s, mismatch | 9 | 1.32 us | 405 to 512 | 5.5 |
| ramp, 250 MS/s, mismatch (stretch) | 9 | 1.05 us | 381 to 456 | 6.8 |
| sine | 3 | 0.54 us | 192 to 224 | 6.2 |
| codes | 3 | 0.44 us | 126 to 131 | 4.9 |
| wake, mismatch | 9 | 0.22 us | 69 to 94 | 6.0 |
| pd | 2 | 0.56 us | 87 to 102 | 2.9 |
| comparator | 4 | 27 ns | 40 to 47 | |
| frontend | 4 | DC, AC and a short transient | 10 to 20 | |
| bias_start (three runs in one deck) | 3 | 0.6 us, 11 us and 1 ms | 18 to 19 | |

In all, the spec check took about 10,000 CPU seconds (168 CPU minutes) and 21.4 minutes of wall
time, and the planted faults another half a minute. The plan's estimate of 155 CPU minutes was
close. The stretch ramp at 250 MS/s is 45% of the total, so it is the first candidate to move into
a make target if CI grows towards its limit.

The CI script on a clean clone of the same tree took 24.3 minutes of wall time on 8 cores (1,440
seconds to the end of `signoff run`, of which 1,360 in the spec check and 72 in the two planted
faults) and 181 CPU minutes, well inside CI's 120-minute limit.
