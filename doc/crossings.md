# Crossings

The three corners of CI put slow process with cold and low supply, and fast process with hot and
high supply. The specification's ranges also allow the other pairings, so each block's shortest
bench was run once at each of them, outside CI, with `make crossings`. Every figure below comes
from one such run of this tree (build/crossings/, one folder a run), on the schematic of every
block but the comparator array, which is simulated from its extracted layout wherever a bench
includes it (frontend, comparator, codes, wake).

| Crossing | Process, supplies and temperature | Benches |
|---|---|---|
| ss_hot | ss, VDDA and VDDD 1.62 V, 125 C, resistors and capacitors high | frontend, bias_start, comparator, codes, wake |
| ff_cold_low | ff, VDDA and VDDD 1.62 V, -40 C, resistors and capacitors low | frontend, bias_start, comparator, codes |
| vdda_high | tt, VDDA 1.98 V, VDDD 1.62 V, 27 C | frontend, bias_start, comparator, codes, pd |
| vddd_high | tt, VDDA 1.62 V, VDDD 1.98 V, 27 C | frontend, bias_start, comparator, codes, pd |
| ss_cold_res_low | ss, 1.62 V, -40 C, resistors and capacitors low | frontend, bias_start, comparator, codes |
| ff_hot_res_high | ff, 1.98 V, 125 C, resistors and capacitors high | frontend, bias_start, comparator, codes |
| vcm_low | VCM 1.05 V at tt, ss_cold and ff_hot | frontend, codes |
| vcm_high | VCM 1.15 V at tt, ss_cold and ff_hot | frontend, codes |

The passives crossings use signoff/crossings/gunsol_passives.toml, which adds the two corners to
the converter's configuration. The frontend bench also runs its headroom case at VCM 1.05 V at
every crossing, and the comparator bench its early-arrival case at -40 C and VDDD 1.62 V, except
where the crossing sets the temperature itself (ss_hot).

## Frontend and bias

| Crossing | Gain (dB) | Bandwidth (MHz) | Threshold error (mV) | Tail headroom at VCM 1.05 V (mV) | Bias current (uA) | NBIAS at 35 ns, release and short sleep (mV) | start_ns | REFP peak on the ramps (mA) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 9.17 | 498 | 5.9 | **-8.1** | 59.7 | **-13.1, -13.7** | 36.2 | 0.084 |
| ff_cold_low | 8.31 | 756 | 5.5 | 81.5 | 58.0 | -0.04, -0.40 | 17.1 | 0.121 |
| vdda_high | 9.23 | 634 | 5.6 | **42.5** | 61.2 | 1.27, 1.07 | 22.4 | 0.101 |
| vddd_high | 8.79 | 622 | 5.6 | **47.3** | 57.1 | -2.54, **-3.66** | 25.7 | 0.100 |
| ss_cold_res_low | 8.24 | 744 | 6.0 | **29.8** | 58.6 | -1.65, **-3.04** | 24.3 | 0.122 |
| ff_hot_res_high | 9.90 | 519 | 5.6 | **39.3** | 64.2 | 2.23, 1.74 | 24.0 | 0.084 |
| vcm_low, tt | 8.97 | 629 | 5.8 | **44.5** | 59.2 | | | |
| vcm_low, ss_cold | 8.24 | 607 | 5.3 | 63.0 | 42.8 | | | |
| vcm_low, ff_hot | 9.71 | 639 | 6.6 | **-17.7** | 87.0 | | | |
| vcm_high, tt | 9.09 | 627 | 5.5 | | 59.2 | | | |
| vcm_high, ss_cold | 8.35 | 605 | 4.9 | | 42.8 | | | |
| vcm_high, ff_hot | 9.83 | 637 | 6.3 | | 87.0 | | | |

The gain stays within 9 dB +-1 dB at every crossing, from 8.24 dB (ss_cold with low resistors,
and ss_cold at VCM 1.05 V) to 9.90 dB (ff_hot with high resistors). The margin is thin at both
ends, because the loop current follows kT/q over R1 while the input pairs sit in moderate inversion.
Figures in bold miss a budget or a row of the project's own.

## Comparator and converter

| Crossing | resolve_ns | t_late_ns | t_early_ns | CLK to CLKC (ps) | Code errors | Span | Other |
|---|---|---|---|---|---|---|---|
| ss_hot | 1.715 | 1.817 | 1.185 | 167 | 0 | 0.9946 | wake 22.5 to 27.5 ns, three mismatch samples |
| ff_cold_low | 1.228 | 1.309 | 0.882 | 144 | 0 | 0.9926 | |
| vdda_high | 1.047 | 1.127 | 0.689 | 112 | 0 | 0.9937 | power-down VDDA 0.015 uA, REFP 0.00003 uA |
| vddd_high | 1.353 | 1.441 | 1.050 | 164 | 0 | 0.9937 | power-down VDDA 0.036 uA, REFP 0.00003 uA |
| ss_cold_res_low | 1.774 | 1.884 | 1.277 | 186 | 0 | 0.9918 | |
| ff_hot_res_high | 0.877 | 0.945 | 0.586 | 111 | 0 | 0.9950 | |
| vcm_low, tt, ss_cold, ff_hot | | | | | 0, 0, 0 | 0.9935, 0.9934, 0.9933 | |
| vcm_high, tt, ss_cold, ff_hot | | | | | 0, 0, 0 | 0.9938, 0.9940, 0.9935 | |

Every comparator and converter row holds at every crossing. The slowest decision is at ss_cold
with low resistors (1.77 ns against 2.0 ns), where only the capacitors differ from ss_cold, and the
earliest T is at ff_hot with high resistors (0.586 ns against the 0.40 ns minimum input delay).

## Failures

**NBIAS settling at ss and 125 C.** 35 ns after release NBIAS is 13.1 mV below its settled value,
and 13.7 mV after a 10 ns sleep, against the +-3 mV budget (rows bias_nbias_settle and
bias_short_sleep, set at ss_cold). At 125 C the tail current settles at 80 uA, the kick has brought it
only to about 65 uA when it ends 18 ns after release, and the loop takes the rest with a time
constant of about 8 ns, so the tail current is 6.5% low at 35 ns. bias_startup still reads 36.2 ns against 50 ns, and the whole converter wakes
in 22.5 to 27.5 ns there, so the wake row holds. Smaller misses of the short-sleep figure are
-3.66 mV at VDDA 1.62 V with VDDD 1.98 V and -3.04 mV at ss_cold with low resistors. The case is
listed in signoff/pending under gunsol_bias.

**Tail headroom at VCM 1.05 V.** The dummy preamplifiers 0 and 10 keep less than the 50 mV budget
of Vds - Vdsat at every corner but ss_cold, down to -17.7 mV at ff_hot and -8.1 mV at ss and 125 C.
The budget is set at ss_cold (63.0 mV there), and the threshold, gain and code figures at VCM
1.05 V all hold, so the dummies' tails in triode do not move a threshold past its row. The case is
listed in signoff/pending under gunsol_preamp.

**Power-down current of the frontend and bias.** Row frontend_pd_current holds at every crossing
run here, with 0.947 uA at ff_hot and VCM 1.05 V as the highest against 1 uA. Outside this run the
bias and frontend drew 1.08 uA at ff, 125 C, VDDA 1.62 V and VCM 1.15 V (a frontend run made while
resizing the bias, schematic), most of it the lvt PMOS mirror of the bias leaking into NBIAS. The
whole converter's pd row is 5 uA and reads 0.50 uA at ff_hot.
