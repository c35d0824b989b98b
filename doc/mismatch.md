# Mismatch

The DNL, INL and wake rows of CI run three fixed-seed mismatch samples at every corner. Thirty
samples of the ramp and ten of the wake were run once at tt, outside CI, with `make mismatch`, to
see how far the worst die sits from the limits. Both runs are on the schematic of every block but
the comparator array, which is simulated from its extracted layout, and every sample draws the
kit's device mismatch with its own fixed seed (samples 1 to 30 and 1 to 10 of signoff's seeds).

## Ramp at 200 MS/s

DNL and INL of the 256-step ramp, in LSB, with an end-point fit over codes 1 to 14 and transitions 1
to 15 (build/mismatch/ramp/spec/values.csv):

| Sample | DNL | INL |
|---|---|---|
| 1 | 0.173 | 0.154 |
| 2 | 0.279 | 0.265 |
| 3 | 0.215 | 0.137 |
| 4 | 0.267 | 0.226 |
| 5 | 0.182 | 0.173 |
| 6 | 0.193 | 0.152 |
| 7 | 0.145 | 0.164 |
| 8 | 0.236 | 0.182 |
| 9 | 0.261 | 0.351 |
| 10 | 0.204 | 0.226 |
| 11 | 0.184 | 0.135 |
| 12 | 0.165 | 0.165 |
| 13 | 0.247 | 0.220 |
| 14 | 0.169 | 0.187 |
| 15 | 0.135 | 0.153 |
| 16 | 0.198 | 0.220 |
| 17 | 0.204 | 0.208 |
| 18 | 0.193 | 0.193 |
| 19 | 0.240 | 0.181 |
| 20 | 0.247 | 0.193 |
| 21 | 0.240 | 0.172 |
| 22 | 0.169 | 0.210 |
| 23 | 0.180 | 0.144 |
| 24 | 0.176 | 0.140 |
| 25 | 0.198 | 0.180 |
| 26 | 0.173 | 0.218 |
| 27 | 0.209 | 0.218 |
| 28 | 0.182 | 0.240 |
| 29 | 0.256 | 0.148 |
| 30 | 0.209 | 0.173 |

| Figure | Mean | Sigma | Worst | Limit | Worst from the limit |
|---|---|---|---|---|---|
| DNL | 0.204 LSB | 0.037 LSB | 0.279 LSB (sample 2) | 0.5 LSB | 5.97 sigma |
| INL | 0.191 LSB | 0.045 LSB | 0.351 LSB (sample 9) | 0.5 LSB | 3.28 sigma |

The mean sits 8.0 sigma below the DNL limit and 6.8 sigma below the INL limit. Each sample's
figure is the largest of its fifteen transitions, so the mean is well above zero and the sigma is
that of the worst transition of a die, not of one transition. The INL's worst sample is the one outlier of the set, which is why its distance from the
limit in sigmas is much smaller than that of its mean. Thirty samples cannot show a tail, so these
figures say that no sample came near the limit, not what the yield is.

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
(a sigma of 11.8 mV) with the mismatch of the bias and its diode.
