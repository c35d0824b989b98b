# Mismatch

The DNL, INL and wake rows of CI run three fixed-seed mismatch samples at every corner. Thirty
samples of the ramp and ten of the wake were run once at tt, outside CI, with `make mismatch` on
commit 53c8070, to see how far the worst die sits from the limits. Both runs simulate the frontend
and the comparator array from their extracted layouts, the frontend with its parallel fingers merged
into devices with m and mult as in CI, and the bias, pdshift and clkgen from their schematics. Every
sample draws the kit's device mismatch with its own fixed seed (samples 1 to 30 and 1 to 10 of
signoff's seeds), so samples 1 to 3 are those of CI at tt. The run before the frontend was drawn is
superseded by this one.

## Ramp at 200 MS/s

DNL and INL of the 256-step ramp, in LSB, with an end-point fit over codes 1 to 14 and transitions 1
to 15 (build/mismatch/ramp/spec/values.csv):

| Sample | DNL | INL |
|---|---|---|
| 1 | 0.204 | 0.199 |
| 2 | 0.229 | 0.284 |
| 3 | 0.243 | 0.126 |
| 4 | 0.250 | 0.250 |
| 5 | 0.169 | 0.169 |
| 6 | 0.204 | 0.172 |
| 7 | 0.180 | 0.225 |
| 8 | 0.243 | 0.225 |
| 9 | 0.191 | 0.169 |
| 10 | 0.209 | 0.245 |
| 11 | 0.204 | 0.235 |
| 12 | 0.169 | 0.155 |
| 13 | 0.267 | 0.249 |
| 14 | 0.135 | 0.171 |
| 15 | 0.256 | 0.238 |
| 16 | 0.109 | 0.118 |
| 17 | 0.256 | 0.269 |
| 18 | 0.267 | 0.199 |
| 19 | 0.145 | 0.182 |
| 20 | 0.176 | 0.163 |
| 21 | 0.113 | 0.199 |
| 22 | 0.169 | 0.205 |
| 23 | 0.169 | 0.269 |
| 24 | 0.267 | 0.240 |
| 25 | 0.193 | 0.260 |
| 26 | 0.253 | 0.200 |
| 27 | 0.273 | 0.200 |
| 28 | 0.180 | 0.162 |
| 29 | 0.267 | 0.176 |
| 30 | 0.130 | 0.148 |

| Figure | Mean | Sigma | Worst | Limit | Worst from the limit |
|---|---|---|---|---|---|
| DNL | 0.204 LSB | 0.050 LSB | 0.273 LSB (sample 27) | 0.5 LSB | 4.55 sigma |
| INL | 0.204 LSB | 0.044 LSB | 0.284 LSB (sample 2) | 0.5 LSB | 4.88 sigma |

The mean sits 5.9 sigma below the DNL limit and 6.7 sigma below the INL limit. Each sample's
figure is the largest of its fifteen transitions, so the mean is well above zero and the sigma is
that of the worst transition of a die, not of one transition. Each transition is placed on a
3.125 mV step of the ramp, so the figures take few values and several samples share one. Thirty samples cannot
show a tail, so these figures say that no sample came near the limit, not what the yield is.

## Wake

The wake bench converts the centre of code 5, sleeps for 40 ns, moves the input to the centre of
code 10 and releases PD. wake_ns runs from the release to the output edge of the first of 16
consecutive correct codes (build/mismatch/wake/spec/values.csv). The settled NBIAS is printed beside
it, because it shows each sample's own mismatch in the bias.

| Sample | wake_ns | Settled NBIAS (mV) |
|---|---|---|
| 1 | 22.50 | 918 |
| 2 | 22.50 | 895 |
| 3 | 22.50 | 920 |
| 4 | 22.50 | 904 |
| 5 | 22.50 | 924 |
| 6 | 22.50 | 933 |
| 7 | 22.50 | 921 |
| 8 | 22.50 | 907 |
| 9 | 22.50 | 928 |
| 10 | 22.50 | 913 |

Every sample wakes at 22.5 ns, with a mean of 22.5 ns, a sigma of 0 and a worst of 22.5 ns against
the 100 ns limit. The figure moves in whole clock periods, because the first correct code can only
appear at a sampling edge, and in every sample the first correct code came from the same edge, so
the mismatch never cost a cycle here. A sigma of zero means
the distance from the limit cannot be given in sigmas. The settled NBIAS spreads from 895 to 933 mV
(a sigma of 11.8 mV) with the mismatch of the bias and its diode. Both columns read the same, to
the digits given, as in the run made before the frontend was drawn, because the bias is still its
schematic and the frontend loads NBIAS only with gates.
