# okalinksense signal detect, SKY130

## Description

okalinksense is a signal-detect (loss-of-signal) macro for the receive lane of a 1.25 Gb/s
optical link. It taps the limiting amplifier's differential output and asserts SD when the
amplitude exceeds a trimmed 60 mVppd, with 1.9 to 3.0 dB of static hysteresis (about 4.3 dB on
the threshold ramp at tt). The input is AC-coupled
and re-biased to about VDD/4. A near-zero-offset max-min rectifier (PMOS level shifters into
shunt-feedback NMOS followers) gives the rectified amplitude, a degenerated V-to-I stage feeds
two RC averagers, and a continuous-time comparator whose cross-coupled loads give a static
window of about 5.5 mV makes SD. A bias
cell with power-down mirrors the 10 uA reference and holds a binary 5-bit threshold DAC.

The rectifier core is drawn and its extracted netlist is used in every figure below unless a
figure says otherwise; the other blocks are schematics with estimated wire loads. Figures
marked "model" come from the Python model fitted to block simulations of the same run.

At 1.25 Gb/s the extracted core rectifies only a few percent of its low-rate output at
60 mVppd, so the threshold at 1.25 Gb/s is about 14 dB above the 100 Mb/s threshold, and SD
does not assert on a 200 mVppd burst at 1.25 Gb/s at any corner. The rows that
depend on it are open (see the README and signoff/pending).

## Block diagram

```
 INP -||-+- INPA -+- okl_core (max, min) - OUTMAX, OUTMIN - okl_vtoi - AVGP, AVGN - okl_comp - SD
 INN -||-+- INNA -+                                              ^ IDAC
  okl_input (Cc, Rb, VCM divider)        okl_bias: VBN, VBP, PD switches, 5-bit DAC
                                           ^ IBIAS   ^ PD   ^ TRIM[4:0]
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | limiting amplifier output, 0.9 V common mode, up to 400 mVppd |
| IBIAS | input | 10 uA reference current into the pin |
| PD | input | power-down, high active; SD is low in power-down |
| TRIM4 to TRIM0 | input | threshold code, TRIM4 the MSB; a higher code is a higher threshold |
| SD | output | signal detect, high active, CMOS, 20 fF load in the benches |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| input common mode | | 0.9 | | V |
| input amplitude | | | 400 | mVppd |
| input source | | 50 | | ohm, 80 ps edges |
| IBIAS | | 10 | | uA |
| data rate (1010 pattern) | 100 Mb/s | | 1.25 Gb/s | |

## Electrical characteristics

All figures are from run M, `.ci/run` on a clean clone of commit 7b5f50b (CI's fixed
corners and seeds). Corners: tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, resistors and
capacitors high) and ff_hot (ff, 85 C, 1.98 V, low). Min and max are over the three corners
unless the conditions say seeds; typ is tt. Source: X is the extracted core with the other
blocks as schematics, S is a schematic block alone, M is the model fitted in the same run.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| assert threshold, trimmed | 27 C, 1.8 V, 20 mismatch seeds, 100 Mb/s | 58.6 | | 61.1 | mVppd | X |
| assert threshold, trimmed, static | 20 seeds, static ramp | 54.3 | | 57.3 | mVppd | X |
| trim code | 20 seeds (nominal part 13) | 4 | | 24 | | X |
| untrimmed threshold | code 16, 20 seeds, sample sigma 15.5 mVppd | 39.0 | 66.0 (mean) | 102.3 | mVppd | X |
| assert threshold, held code | code found at 27 C, 1.8 V on each process | 56.0 | 61.0 | 65.2 | mVppd | X |
| deassert threshold, held code | | 36.4 | 37.3 | 39.3 | mVppd | X |
| assert threshold, held code, static | levels held 10 us | 51.1 | 56.3 | 60.6 | mVppd | X |
| deassert threshold, held code, static | levels held 10 us | 41.2 | 41.9 | 43.9 | mVppd | X |
| hysteresis, held code | | 3.75 | 4.28 | 4.39 | dB | X |
| hysteresis, held code, static | levels held 10 us | 1.87 | 2.58 | 2.79 | dB | X |
| hysteresis, held code, static, crossings | levels held 10 us; tt at -40 C 1.62 V and 85 C 1.98 V, ss at 85 C 1.62 V, ff at -40 C 1.98 V | 2.05 | | 3.05 | dB | X |
| hysteresis, trimmed | 20 seeds | 3.59 | | 5.64 | dB | X |
| hysteresis, trimmed, static | 20 seeds, static ramp | 2.22 | | 4.21 | dB | X |
| thresholds moved by halving the static ramp | tt, assert and deassert | | -0.61, +0.84 | | % | X |
| assert threshold at 1.25 Gb/s | ss_cold, held code | | 295.3 | | mVppd | X |
| threshold at 1.25 Gb/s over 100 Mb/s | ss_cold | | 14.4 | | dB | X |
| wake, 200 mVppd at 1.25 Gb/s | from PD falling | no assert | | | | X |
| wake, 200 mVppd at 100 Mb/s | from PD falling, trimmed code | 220 | 228 | 257 | ns | X |
| supply current, active | tt, larger of no signal and 400 mVppd at 1.25 Gb/s | | 774.2 | | uA | X |
| supply current, power-down | tt | | 1.31 | | uA | X |
| threshold DAC unit | IDAC a code | 35.7 | 37.0 | 38.1 | nA | M |
| threshold DAC step at the averagers | | 0.90 | 1.09 | 1.26 | mV a code | X |
| IDAC drift, code 16 | against 27 C, 1.8 V on the same process | -0.52 | 0.0 | 0.30 | % | S |
| IDAC settling after PD | to 2 %, codes 16 and 31 | | 28.7 | 34.4 | ns | S |
| core offset, OUTMAX - OUTMIN | zero input | 1.14 | 2.24 | 2.98 | mV | X |
| core dead-zone gain | 30 mV DC | 0.867 | 0.887 | 0.887 | | X |
| core rectification ratio | 60 mVppd, 1.25 Gb/s over 100 Mb/s | 0.027 | 0.041 | 0.041 | | X |
| V-to-I gain | d(AVGP - AVGN)/d(OUTMAX - OUTMIN), DC | 0.750 | 0.879 | 0.998 | | S |
| averager time constant | | 38.6 | 47.7 | 57.6 | ns | M |
| comparator trips, 5 mV/us triangle | upper, lower | | +2.98, -6.02 | | mV | S (mean of 20 seeds) |
| comparator trips, 0.25 mV/us triangle | upper, lower | | +1.22, -4.30 | | mV | S (mean of 20 seeds) |
| comparator static window | 0.25 mV/us triangle, 20 seeds | 4.00 | 5.52 (mean) | 7.08 | mV | S |
| comparator offset | sigma of the trip centre, 20 seeds | | 1.08 | | mV | S |
| comparator current | 20 seeds | 36 | 52 (mean) | 67 | uA | S |
| phase margin, max circuit | tie and a 60 mV winner | 64.1 | 64.1 | 66.3 | deg | X (lumped) |
| phase margin, min circuit | tie and a 60 mV winner | 62.0 | 70.2 | 77.9 | deg | X (lumped) |
| noise at the comparator input | .noise estimate | 218.0 | 224.4 | 225.0 | uV rms | M |
| model against transistors, assert | held code | 0.40 | 0.40 | 0.87 | % | M, X |

The core's dead-zone gain, rectification ratio and the 1.25 Gb/s rows miss their aims (see the
README). "X (lumped)" means schematic copies of the core cells carrying each net's extracted
capacitance. The phase margins hold for a winner of 60 mV (30 mV a pin), which is what the
stability bench applies. The input range puts up to 200 mV on a winner, and with a winner of
100 to 200 mV the min circuit's margin on the extracted core is below 45 deg at tt and ss_cold
(failing), and the max circuit's comes close to it (loop broken at OUT by double injection, a
run outside the project's benches, not repeated here). Every loop is stable and settles. The
rows without "static" read the thresholds on the threshold ramp (10 mVppd/us at 60 mVppd
through the thresholds), on which the comparator's delay adds about 5 mVppd to the assert and
takes about 5 mVppd from the deassert. The static rows at the held code apply each level for
10 us and bracket each threshold to 0.25 mVppd. The static rows over the seeds read a ramp at a
tenth of the threshold ramp's rate, and halving it again moves each threshold by less than
1 %.

## Power-down and release

In power-down (PD high) the bias currents are off except the threshold DAC's gate line, the
re-bias divider stays on, both averager nodes are held at VSS and the comparator is preset,
so SD is low. When PD falls, a timer fed from the bias keeps the averagers held until the bias
and the rectifier have settled. Capacitors then lift both averager nodes to about their
operating level with AVGN about 30 mV above AVGP, and the comparator's preset lets go once
that step is half done. V(AVGN) - V(AVGP) then settles from above to its no-signal value, so
with no input SD stays low after every release: after a long power-down, after power-up and
after a burst followed by power-down. With a signal present at the release, SD asserts once
the averagers have charged.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| comparator preset lets go | after PD falls, no signal | 95 | 111 | 141 | ns | X |
| V(AVGN) - V(AVGP), least after the preset lets go | trimmed code, no signal, every release | 12.8 | 15.3 | 16.4 | mV | X |
| V(AVGN) - V(AVGP), settled | 1 us after the release | 13.1 | 15.5 | 16.4 | mV | X |
| SD after a release | no signal | | | 88 | uV | X |

The releases are those of the release bench: from power-down at the operating point, and
after a 200 mVppd burst at 100 Mb/s followed by 0.5, 2 and 10 us of power-down. Over 20
mismatch seeds at tt (make release-seeds, design of commit 9586e28) the least
V(AVGN) - V(AVGP) after a release is 7.4 to 15.9 mV and SD stays below 23 uV.

![release](datasheet_release.png)

## Plots

Threshold against code (model lines at each corner's supply and temperature, transistor
points at the held code):

![threshold against code](datasheet_code.png)

Assert threshold against data rate at the held code (model lines, transistor points at
ss_cold):

![threshold against data rate](datasheet_rate.png)

Assert and deassert at the held code over the corners, and over the trimmed mismatch seeds at
tt (transistors; filled on the threshold ramp, open from held levels at the corners and from the
static ramp over the seeds):

![assert and deassert](datasheet_corners.png)

Wake with a 200 mVppd 1.25 Gb/s burst from the release of PD (transistors, trimmed code):

![wake](datasheet_wake.png)

The plots are generated by tools/datasheet_plots.py (`make datasheet-plots`) from the run
named under "Electrical characteristics".

## Power-up

Hold PD high while VDD ramps and for at least 4 us after VDD reaches its value, so that the
re-bias divider has settled VCM before the release. SD is not valid before that release. With
PD released 4 us after a 1 us supply ramp and no input, SD stays low at tt, ss_cold and
ff_hot, and V(AVGN) - V(AVGP) settles from above as after any other release (make powerup on
the design of commit 9586e28: SD at most 47 mV during the ramp and the wait and at most 80 uV
in the microsecond after the release).

## Trim procedure

The code is found at 27 C and 1.8 V on each part and held over supply and temperature. Each
step pulses PD, checks that SD stays low with no signal after the release, applies 60 mVppd
1010 at 100 Mb/s and reads SD 500 ns later. The bits are set MSB first, each kept when SD
asserts, and a bracket check ends the search: SD must assert at the found code and not at the
next. A result at code 0 or 31, a failed bracket or a missing reading is an error, never a
code.

    python3 -m okalinksense.trim --corner tt --seed 3
    python3 -m okalinksense.trim --corner tt --core build/extracted/okl_core.spice
    python3 -m okalinksense.trim --model build/model/tt/spec/model/tt/model_params.json

The command ends with the code and the assert amplitude measured on a slow ramp at that code.
Its default netlist uses the core's schematic; give the extracted core for the drawn one.

At code 0 a nominal part asserts at about 12.6 mVppd at tt, 13.4 mVppd at ss_cold and 11.6
mVppd at ff_hot (model). The trim's reading 500 ns after the step lands the static assert a little
below 60 mVppd, 54.3 to 57.3 mVppd over the 20 seeds.

## Layout

The rectifier core (okl_core) is drawn by layout/core.py: two rows of device islands about a
routing channel, the max and min circuits' halves placed about the cell's centre, isolated
p-wells for the followers over shared deep n-wells, and every port labelled on metal3. It is
DRC clean in KLayout and Magic, LVS matched with Netgen, and extracted for capacitance.

![okl_core layout](core_layout.png)
