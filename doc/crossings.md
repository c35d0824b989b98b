# Crossings

The three corners of CI put slow process with cold and low supply, and fast process with hot and
high supply. The specification's ranges also allow the other pairings, so each block's shortest
bench was run once at each of them, outside CI, with `make crossings`. Every figure below comes
from one such run of commit 53c8070 (build/crossings/, one folder a run), with the frontend and the
comparator array simulated from their extracted layouts wherever a bench includes them (the
frontend's parallel fingers merged, as in CI), and the bias, pdshift and clkgen from their
schematics. The run before the frontend was drawn is superseded by this one.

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
| ss_hot | 9.18 | **388** | 5.8 | **-3.9** | 59.7 | **-14.39, -14.94** | 36.9 | 0.084 |
| ff_cold_low | 8.51 | 582 | 5.4 | 85.9 | 58.0 | -0.07, -0.45 | 17.4 | 0.124 |
| vdda_high | 9.32 | 488 | 5.5 | **47.1** | 61.2 | 1.34, 1.12 | 22.9 | 0.101 |
| vddd_high | 8.87 | 481 | 5.5 | 51.6 | 57.1 | -2.83, **-4.03** | 26.4 | 0.101 |
| ss_cold_res_low | 8.26 | 582 | 5.9 | **34.0** | 58.6 | -1.82, **-3.32** | 24.8 | 0.125 |
| ff_hot_res_high | **10.04** | **396** | 5.6 | **44.2** | 64.2 | 2.35, 1.81 | 24.6 | 0.084 |
| vcm_low, tt | 9.06 | 485 | 5.7 | **49.0** | 59.2 | | | |
| vcm_low, ss_cold | 8.22 | 470 | 5.2 | 66.1 | 42.8 | | | |
| vcm_low, ff_hot | 9.85 | 493 | 6.5 | **-11.1** | 87.0 | | | |
| vcm_high, tt | 9.18 | 484 | 5.4 | | 59.2 | | | |
| vcm_high, ss_cold | 8.34 | 469 | 4.9 | | 42.8 | | | |
| vcm_high, ff_hot | 9.97 | 492 | 6.2 | | 87.0 | | | |

The gain runs from 8.22 dB (ss_cold at VCM 1.05 V) to 10.04 dB (ff_hot with high resistors), where
it leaves the 9 dB +-1 dB budget by 0.04 dB, because the loop current follows kT/q over R1 while the
input pairs sit in moderate inversion, so gm x RL rises with temperature and with the load
resistors. The drawn wiring took about a fifth of the bandwidth at every crossing (doc/layout.md),
and at the two hot crossings with high resistors, ss at 125 C and ff_hot with high resistors, it
falls under the 400 MHz budget, to 388 and 396 MHz. Figures in bold miss a budget or a row of the
project's own.

## Comparator and converter

| Crossing | resolve_ns | t_late_ns | t_early_ns | CLK to CLKC (ps) | Code errors | Span | Other |
|---|---|---|---|---|---|---|---|
| ss_hot | 1.814 | 1.906 | 1.306 | 169 | 0 | 0.9948 | wake 27.5 ns in all three mismatch samples; 24.8, 23.8 and 26.0 ns with the release 0.2, 1.2 and 4.0 ns after CLK rises |
| ff_cold_low | 1.308 | 1.383 | 0.983 | 145 | 0 | 0.9929 | |
| vdda_high | 1.124 | 1.197 | 0.799 | 114 | 0 | 0.9939 | power-down VDDA 0.072 uA, REFP 0.00003 uA |
| vddd_high | 1.425 | 1.507 | 1.138 | 165 | 0 | 0.9939 | power-down VDDA 0.108 uA, REFP 0.00003 uA |
| ss_cold_res_low | 1.877 | 1.979 | 1.420 | 188 | 0 | 0.9920 | |
| ff_hot_res_high | 0.935 | 0.997 | 0.679 | 112 | 0 | 0.9952 | |
| vcm_low, tt, ss_cold, ff_hot | | | | | 0, 0, 0 | 0.9937, 0.9936, 0.9935 | |
| vcm_high, tt, ss_cold, ff_hot | | | | | 0, 0, 0 | 0.9940, 0.9942, 0.9937 | |

Every comparator and converter row holds at every crossing, the misses of the frontend's budgets
above included: no code is wrong and the span holds. The slowest decision is at ss_cold with low
resistors (1.88 ns against 2.0 ns), which reads the same as ss_cold to every digit printed, as
ff_hot with high resistors reads the same as ff_hot, so the passives do not reach the comparator
bench; the earliest T is at ff_hot with high resistors (0.679 ns against the 0.40 ns minimum input delay).

## Drawn bias

Once the bias was drawn and its kick resized (doc/layout.md, doc/failures.md), its bench was run
again at the six crossings that set process, supplies or temperature, with every analog block
extracted (`signoff sim signoff/gunsol.toml bias_start --corner CORNER --at ...`, and
signoff/crossings/gunsol_passives.toml for the passives, on commit 6402e22, outside CI). The
bias's columns of the table above are from its schematic and are superseded by these.

| Crossing | Bias current (uA) | NBIAS at 35 ns, release and short sleep (mV) | start_ns | REFP peak on the ramps (mA) |
|---|---|---|---|---|
| ss_hot | 59.1 | **-14.19, -14.62** | 37.1 | 0.084 |
| ff_cold_low | 58.7 | 0.81, 0.29 | 21.0 | 0.121 |
| vdda_high | 61.2 | 2.89, 2.65 | 26.9 | 0.101 |
| vddd_high | 57.1 | -1.07, -2.64 | 20.0 | 0.101 |
| ss_cold_res_low | 57.8 | -0.53, -2.76 | 19.4 | 0.122 |
| ff_hot_res_high | 64.8 | **5.30, 4.80** | 29.5 | 0.084 |

The resized kick puts the two short-sleep misses of the schematic (VDDD high and ss_cold with low
resistors) back inside the band and leaves ss at 125 C as it was, but NBIAS at ff_hot with high
resistors now stays above its band at 35 ns. The whole converter's wake at ss and 125 C reads 22.5 to
27.5 ns over its three samples with the drawn bias (wake bench at that crossing).

## Failures

**NBIAS settling at ss and 125 C.** 35 ns after release NBIAS is 14.4 mV below its settled value,
and 14.9 mV after a 10 ns sleep, against the +-3 mV budget (rows bias_nbias_settle and
bias_short_sleep, set at ss_cold). At 125 C the tail current settles at 80 uA, the kick has brought it
only to about 65 uA when it ends 18 ns after release, and the loop takes the rest with a time
constant of about 8 ns, so the tail current is still low at 35 ns. bias_startup still reads 36.9
ns against 50 ns, and the whole converter wakes in 27.5 ns there, so the wake row holds. Smaller
misses of the short-sleep figure were -4.03 mV at VDDA 1.62 V with VDDD 1.98 V and -3.32 mV at
ss_cold with low resistors. With the drawn bias and its resized kick those two hold, ss at 125 C
reads -14.19 and -14.62 mV, and ff_hot with high resistors misses the other way, +5.30 and +4.80 mV,
because the kick holds PB low and NBIAS high for longer than the loop needs there. The case is
listed in signoff/pending under gunsol_bias.

**Tail headroom at VCM 1.05 V.** The dummy preamplifiers 0 and 10 keep less than the 50 mV budget
of Vds - Vdsat at every crossing but ss_cold, ff at -40 C and 1.62 V, and VDDD high, down to -11.1
mV at ff_hot and -3.9 mV at ss and 125 C. The budget is set at ss_cold (66.1 mV there), and the
threshold, gain and code figures at VCM 1.05 V all hold, so the dummies' tails in triode do not
move a threshold past its row. The case is listed in signoff/pending under gunsol_preamp.

**Gain and bandwidth of the drawn frontend at the hot crossings.** With high resistors at ff_hot
the gain reads 10.04 dB against 10 dB and the bandwidth 396 MHz against 400 MHz, and at ss and 125
C the bandwidth reads 388 MHz. The loads' resistance rises with the resistor corner and with
temperature, which raises gm x RL and lowers the pole at the same time, and the drawn wiring adds
its capacitance to that pole. The converter's rows hold at both crossings (no wrong code, span
0.9948 and 0.9952, comparator within its rows), so the budgets' margin is what is lost. The case is
listed in signoff/pending under gunsol_preamp.

**Power-down current of the frontend and bias.** Row frontend_pd_current holds at every crossing
run here, with 0.523 uA at ff_hot and VCM 1.05 V as the highest against 1 uA. At ff, 125 C, VDDA
1.62 V and VCM 1.15 V, on the extracted frontend, the frontend bench read 0.639 and 0.600 uA in its two windows, and the
pd bench 0.533 and 0.542 uA of VDDA at VDDD 1.62 and 1.98 V, with 0.149 uA into REFP, against the
converter's 5 uA and 1 uA (`signoff sim signoff/gunsol.toml pd --corner ff_hot --at vdd=1.62 --at
vcm=1.15` and the same for the frontend bench, build/r24/).
