# Runs outside CI

These runs are made by hand with the make targets below, with the drawn core extracted in the
whole macro, as in the sign-off configuration. The crossings ran on the design of commit
7448353 (the one CI's run A judged); the other entries name their own.
Each entry gives what the run printed, failures included.

## Crossings (`make crossings`)

Each block's shortest bench at the crossing corners of signoff/runs/outside.toml, nominal
devices (`--samples 0`): ff_hot_1v62 is ff at 85 C and 1.62 V with low resistors and
capacitors; ss_cold_rc_low is ss at -40 C and 1.62 V with low resistors and capacitors;
ff_hot_rc_high is ff at 85 C and 1.98 V with high resistors and capacitors.

| bench | figure | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|
| core | rect_ratio_60 | 0.011 | 0.026 | 0.031 |
| core | handover_ps | 2162 | 1880 | 2044 |
| core | dead_zone_k | 0.861 | 0.873 | 0.867 |
| comp | window_mv | 6.50 | 5.50 | 6.71 |
| comp | centre_mv | 0.08 | 0.00 | 0.08 |
| comp | delay_ns | 156.6 | 146.1 | 154.8 |
| dac | idac16_drift_pct | -1.55 | +0.63 | -0.54 |
| dac | dac_settle_ns | 29.3 | 31.4 | 31.2 |
| dcsign | avgn_minus_avgp_code0_mv | 1.26 | 1.34 | 0.97 |
| dcsign | dc_step_low_half_mv | 0.83 | 0.81 | 1.10 |
| headroom | headroom_min_mv | -499.4 | -25.0 | -458.1 |

The DAC, the DC signs and the comparator hold at every crossing. The core rows and the
headroom row miss there as they do at the locked corners (signoff/pending).

## No-signal wake window over the seeds (`make wake-seeds`)

The quiet bench trims each of 20 mismatch seeds (`--samples 20 --seed 1`, which are not the
seeds of CI's trimmed_threshold run) at 27 C and 1.8 V, then releases PD with no signal and
reads SD for 1 us. On commit 002ca74 (comparator offset, old DAC step) one seed ended the trim
at code 31. With the DAC step 13 % larger (the working tree after 1fcd352, extracted core) all
20 trim at codes 5 to 27, SD stays at most 27.9 uV against the 0.18 V row, and the margin of
V(AVGN) - V(AVGP) over the comparator's upper trip is 7.9 to 18.2 mV. Met on every seed.

## Releases after bursts over the seeds (`make release-seeds`)

The release bench at tt over 20 mismatch seeds (`--samples 20 --seed 1`), on the design of
commit 9586e28. Each seed is trimmed at 27 C and 1.8 V (codes 3 to 23), then PD is released
from power-down at the operating point and after three 200 mVppd bursts at 100 Mb/s followed
by 0.5, 2 and 10 us of power-down, each release followed by 1 us of no signal. SD stays at most
22.5 uV against the 0.16 V row. The least V(AVGN) - V(AVGP) after the comparator's release is
7.37 to 15.89 mV, and it stays 11.3 to 18.3 mV above its value when SD rises on the slow
threshold ramp (row: at least 5 mV). Met on every seed. The largest dip below the value 1 us
after a release is 0.63 mV, on the first release from the operating point, where the V-to-I
side creeps up over about 600 ns; after the bursts it is at most 0.15 mV. The wake with a
200 mVppd burst at 100 Mb/s takes 195 to 294 ns over the seeds. On the design of commit
48f3ea8 (before the static comparator) the same run gave codes 4 to 26, SD at most 20.8 uV,
least V(AVGN) - V(AVGP) 8.06 to 17.23 mV and margins of 10.7 to 16.6 mV.

## Slow ramp rate halved (`make ramp-halving`)

The threshold bench at tt, nominal devices, with the slow ramp at its normal rate (10 mVppd/us
at 60 mVppd) and at half of it, on the design of commit 8a8a721 (comparator ratio 1.5). Both
trim to code 13. Normal rate: assert 61.02 mVppd, deassert 37.29 mVppd. Half rate: assert
59.11 mVppd (-3.1 %), deassert 39.16 mVppd (+5.0 %). The aim of a shift below 1 % is missed on
this ramp: the comparator adds about 5 mVppd of delay to each threshold at that rate. The
static bench reads the thresholds on a ramp at a tenth of the rate, where halving moves them
by -0.61 and +0.84 % (CI run M, rows static_rate_assert and static_rate_deassert), and the held bench
reads them from levels held 10 us. On the design of commit 9586e28 (ratio 1.35) the same run
gave -3.2 % and +4.7 %, and on 7448353, before the comparator was made static, -4.0 % and
+5.5 %.

## Power-up (`make powerup`)

VDD ramped from 0 to its corner value with PD high, PD released with no input, SD read for
1 us, then a 200 mVppd burst at 1.25 Gb/s, on the design of commit 9586e28. Two cases: a 1 us
ramp with the release 4 us after it, and a 10 us ramp with the release 10 us after it.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SD during the ramp and the wait, 1 us ramp | 33.3 mV | 46.7 mV | 37.2 mV |
| SD in the 1 us after the release, 1 us ramp | 21 uV | 1 uV | 80 uV |
| least V(AVGN) - V(AVGP) after the preset lets go, against its value 1 us after the release, 1 us ramp | 18.93 / 18.93 mV | 23.21 / 23.21 mV | 15.06 / 15.10 mV |
| SD during the ramp and the wait, 10 us ramp | 25.6 mV | 40.0 mV | 87.3 mV |
| SD in the 1 us after the release, 10 us ramp | 15 uV | 3 uV | 86 uV |
| least V(AVGN) - V(AVGP), against its value 1 us after the release, 10 us ramp | 18.70 / 18.73 mV | 22.70 / 22.73 mV | 14.81 / 14.94 mV |

SD stays low through every ramp, wait and release, and V(AVGN) - V(AVGP) settles from above.
SD does not assert on the 1.25 Gb/s burst within the 1 us simulated after it, the same cause
as the function and wake rows with the extracted core (signoff/pending). An earlier 100 us
ramp case did not finish within 60 minutes of ngspice at 2 ns steps and was replaced by the
10 us ramp.
