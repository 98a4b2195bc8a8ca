# Runs outside CI

These runs are made by hand with the make targets below, with the drawn core extracted in the
whole macro, as in the sign-off configuration. The crossings and the ramp-halving run ran on
the design of commit 7448353 (the one CI's run A judged); the other entries name their own.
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

The release bench at tt over 20 mismatch seeds (`--samples 20 --seed 1`), on the working tree
that became commit 48f3ea8 (before the bench printed wake_100m_ns). Each seed is trimmed at
27 C and 1.8 V (codes 4 to 26), then PD is released from power-down at the operating point
and after three 200 mVppd bursts at 100 Mb/s followed by 0.5, 2 and 10 us of power-down, each
release followed by 1 us of no signal. SD stays at most 20.8 uV against the 0.16 V row. The
least V(AVGN) - V(AVGP) after the comparator's release is 8.06 to 17.23 mV, and it stays 10.7
to 16.6 mV above its value when SD rises on the slow threshold ramp (row: at least 5 mV). Met
on every seed. The largest dip below the value 1 us after a release is 0.61 mV (sample
10016), on the first release from the operating point, where the V-to-I side creeps up over
about 600 ns; after the bursts it is at most 0.14 mV.

## Slow ramp rate halved (`make ramp-halving`)

The threshold bench at tt, nominal devices, with the slow ramp at its normal rate and at half
of it. Both trim to code 14. Normal rate: assert 58.00 mVppd, deassert 41.93 mVppd. Half rate:
assert 55.66 mVppd (-4.0 %), deassert 44.25 mVppd (+5.5 %). The aim of a shift below 1 % is
missed. The cause is the comparator's delay at small overdrive: in the model work its trip
points on a triangle at 3.7, 1.85, 0.93 and 0.46 mV/us moved as the slope to the power 2/3
(tt), so most of the window on a ramp is delay, and a slower ramp reads both trips nearer the
static ones (doc/design-notes.md, 'Lowest codes below the no-signal level').

## Power-up (`make powerup`)

VDD ramped from 0 to its corner value in 2 us with PD high, PD released at 6 us as a 200 mVppd
1.25 Gb/s burst begins. SD stays low through the ramp and while PD is high: at most 31.4 mV at
tt, 42.6 mV at ss_cold and 43.7 mV at ff_hot. It then does not assert on the burst within the
1 us simulated after the release at any of the three corners, so the 300 ns aim is missed: this is the same cause as the
function and wake rows with the extracted core (signoff/pending).
