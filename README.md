# okalinksense

okalinksense is a signal-detect (loss-of-signal) macro for the receive lane of a 1.25 Gb/s
optical link in SKY130, at transistor level (nfet_01v8, pfet_01v8, res_high_po,
cap_mim_m3_1). It taps the limiting amplifier's output (0.9 V common mode, up to 400 mVppd)
and raises SD when the differential amplitude exceeds a trimmed 60 mVppd. Its rectifier is a
near-zero-offset max-min circuit: a PMOS level shifter feeds a shunt-feedback NMOS buffer whose
bias cancels the threshold drop; two such buffers give max(INP, INN), the modified buffer gives
min(INP, INN), and max minus min is the rectified amplitude. A degenerated V-to-I stage feeds
two RC averagers, a hysteresis comparator makes SD, and a bias cell from a 10 uA reference has
power-down and a 5-bit threshold DAC.

Status: stage 3. The rectifier core is drawn by a script, DRC and LVS clean, and simulated
extracted in the sign-off configuration; the other blocks are schematics. A Python model of
the signal path, fitted from block simulations in each run, predicts the threshold, and a
production trim command drives the transistors or the model. The comparator's hysteresis is
static: read from held input levels it is 1.87 to 3.05 dB over the corners and the crossings of
supply and temperature, and about 4.3 dB on the threshold ramp at tt. With the
extracted core the macro does not assert on a 1.25 Gb/s burst, so the function, wake and rate
rows are open (see "Results" and signoff/pending). The datasheet is doc/datasheet.md.

## Block diagram

```
 INP ─┤├─┬─ INPA ─┬─────────────┐                      IBIAS  PD  TRIM[4:0]
 INN ─┤├─┼─ INNA ─┼──────────┐  │                        │    │     │
  Cc    Rb   Rb   │          │  │                  ┌─────┴────┴─────┴─────┐
        └─ VCM ◄──┘ divider  │  │                  │ okl_bias: mirrors,   │
           (on in PD)        │  │                  │ PD switches, 5-b DAC │
      okl_input       ┌──────┴──┴──────┐           └─┬──────┬───────┬─────┘
                      │ okl_core       │        VBN,VBP  (to all)  IDAC (into AVGN)
                      │  okl_max       ├─ OUTMAX ──┐              │
                      │  okl_min       ├─ OUTMIN ──┤              │
                      └────────────────┘      ┌────┴──────────────┴──┐
                                              │ okl_vtoi: PMOS pair,  │
                                              │ Rs between sources,   │
                                              │ RL || C averager each │
                                              └────┬──────────┬───────┘
                                                 AVGP       AVGN
                                              ┌────┴──────────┴───────┐
                                              │ okl_comp: hysteresis, │── SD
                                              │ preset by okl_vtoi    │
                                              └───────────────────────┘
```

Signs: a 1010 pattern of A mVppd swings each pin by +-A/4. The OUTMIN-gated drain of the
V-to-I pair feeds AVGP, the OUTMAX-gated drain and IDAC feed AVGN; SD = 1 when
V(AVGP) - V(AVGN) exceeds the comparator's upper trip. At zero input V(AVGN) - V(AVGP) =
IDAC x RL > 0, rising with the code: a higher code is a higher threshold.

## Results

Run M is `.ci/run` (which runs `make test`) on a clean clone of commit 7b5f50b with an empty
HOME. It makes `signoff run` on both configurations, each ending SIGNOFF OPEN with every
failing item in signoff/pending; its planted faults are all caught. Its spec check took
4365 s. In
signoff/okalinksense.toml the core is the drawn one, extracted (capacitance only), and the
other blocks are schematics; "extracted core" below means that mix. The stability rows use
probed schematic copies of the core cells carrying each net's extracted capacitance lumped to
VSS, and the headroom row takes its operating point on the core's schematic cells. The model
row compares the model, fitted in the same run, with the transistors. The threshold rows read
the threshold bench's ramp (10 mVppd/us at 60 mVppd). The static_hysteresis rows read input
levels held 10 us (held bench), and the other static rows a ramp at a tenth of the threshold
ramp's rate (static bench).

| row | limit | figure | corner | source | status |
|---|---|---|---|---|---|
| trimmed_threshold | 51-69 mVppd, 20 seeds | 58.6-61.1 mVppd, codes 4-24 | tt, 20 seeds | extracted core | met |
| held_code_threshold | 42-78 mVppd | 61.0 tt, 56.0 ss_cold, 65.2 ff_hot | all three | extracted core | met |
| hysteresis | 1.5-6 dB | 4.28 tt, 3.75 ss_cold, 4.39 ff_hot | all three | extracted core | met |
| rate_1g25 | -2 to 2 dB | 14.44 dB (295.3 against 56.0 mVppd) | ss_cold | extracted core | unmet, pending |
| wake | at most 300 ns | no assert on the 1.25 Gb/s burst | all three | extracted core | unmet, pending |
| supply_active | at most 1000 uA | 774.2 uA | tt | extracted core | met |
| supply_powerdown | at most 2 uA | 1.31 uA | tt | extracted core | met |
| function_typical, function | at most 1000 ns | no assert on the 200 mVppd 1.25 Gb/s burst | all three | extracted core | unmet, pending |
| stability_max | at least 45 deg, tie and a 60 mV winner | 64.1-66.3 deg | all three | schematic copies, extracted loads | met |
| stability_min | at least 45 deg, tie and a 60 mV winner | 62.0-77.9 deg | all three | schematic copies, extracted loads | met |
| model_agreement | at most 10 % | 0.40 tt, 0.43 ss_cold, 0.87 ff_hot | all three | model against extracted core | met |
| headroom (project) | at least 50 mV | -38.2 tt, -25.0 ss_cold, -458.1 ff_hot | all three | schematic core | unmet, pending |
| dc_sign_code0 (project) | above 0 mV | 1.31 tt, 2.65 ss_cold, 0.49 ff_hot | all three | extracted core | met |
| dc_sign_step, dc_sign_step_high (project) | above 0 mV | 0.90-1.26 mV a code | all three | extracted core | met |
| dac_drift (project) | within 3 % | -0.52 to +0.30 % | all three | schematic | met |
| dac_settle (project) | at most 50 ns | 28.7-34.4 ns | all three | schematic | met |
| vtoi_gain (project) | 0.7-1.05 | 0.880 tt, 0.999 ss_cold, 0.751 ff_hot | all three | schematic | met |
| rect_ratio_60 (project) | at least 0.81 | 0.041 tt, 0.027 ss_cold, 0.031 ff_hot | all three | extracted core | unmet, pending |
| handover (project) | at most 75 ps | not measured: OUTMAX not settled 1.9 ns after the swap | all three | extracted core | unmet, pending |
| dead_zone_k (project) | at least 0.9 | 0.887 tt, 0.873 ss_cold, 0.867 ff_hot | all three | extracted core | unmet, pending |
| hysteresis_band (project) | 2.4-3.6 dB | 4.28 tt, 3.75 ss_cold, 4.39 ff_hot | all three | extracted core | unmet, pending (traded for static_hysteresis) |
| hysteresis_seeds (project) | 2-4.5 dB, 20 seeds | 3.59-5.64 dB, 11 seeds above 4.5 | tt, 20 seeds | extracted core | unmet, pending (traded for static_hysteresis) |
| static_hysteresis (project) | 1.5-6 dB, held levels | 2.58 tt, 1.87 ss_cold, 2.79 ff_hot | all three | extracted core | met |
| static_hysteresis_tt_cold, _tt_hot, _ss_hot, _ff_cold (project) | 1.5-6 dB, held levels | 2.05 tt at -40 C 1.62 V, 2.57 tt at 85 C 1.98 V, 2.19 ss at 85 C 1.62 V, 3.05 ff at -40 C 1.98 V | one crossing each | extracted core | met |
| static_hysteresis_seeds (project) | 1.5-6 dB, static ramp, 20 seeds | 2.22-4.21 dB | tt, 20 seeds | extracted core | met |
| static_trimmed (project) | 51-69 mVppd, static ramp, 20 seeds | 54.3-57.3 mVppd | tt, 20 seeds | extracted core | met |
| static_rate_assert, static_rate_deassert (project) | within 1 % on halving the static ramp | -0.61 %, +0.84 % | tt | extracted core | met |
| comp_offset (project) | sigma at most 1.16 mV | 1.08 mV over 20 seeds | tt | schematic | met |
| release_quiet (project) | SD at most 0.16 V | at most 88 uV | all three | extracted core | met |
| release_dip (project) | at most 1 mV | 0.22 tt, 0.09 ss_cold, 0.24 ff_hot | all three | extracted core | met |
| release_margin (project) | at least 5 mV | 18.1 tt, 18.5 ss_cold, 14.8 ff_hot | all three | extracted core | met |
| okl_core: dead_zone_k | at least 0.9 | 0.856-0.886 | all three | extracted core alone | unmet, pending |

The stability rows hold for the stability bench's 60 mV winner. With a winner of 100 to 200
mV, which the input range allows, the min circuit's margin on the extracted core is below 45
deg at tt and ss_cold (failing) and the max circuit's comes close to it (loop broken at OUT by
double injection, a run outside the project's benches, not repeated here); every loop is
stable and settles.

The untrimmed threshold (code 16) over the 20 seeds runs from 39.0 to 102.3 mVppd, mean 66.0
and sample sigma 15.5 mVppd, against the 8 mVppd aim. The okl_core configuration passes DRC (KLayout
and Magic), LVS and extraction, and its planted layout fault is caught by LVS. The planted
circuit faults are caught at every corner, the DAC on the wrong averager by dc_sign_step and
the V-to-I resistor with half its squares by vtoi_gain.

Stretch rows (printed, gate nothing): held_code_threshold_stretch 56.0 mVppd at ss_cold to
65.2 at ff_hot (54-66), met; wake_stretch not measured.

The release bench (run M) also prints the wake with a 200 mVppd burst at 100 Mb/s from the PD
release: 228 ns tt, 257 ns ss_cold, 220 ns ff_hot. The comparator's preset lets go 111, 141
and 95 ns after PD falls. The comp bench (run M, 20 seeds at tt) reads a static window of 4.0
to 7.1 mV on a 0.25 mV/us triangle, 0.52 to 0.67 of the window on its 5 mV/us triangle. The
held bench's static thresholds at the held code are 56.3 and 41.9 mVppd at tt, 51.1 and 41.2
at ss_cold and 60.6 and 43.9 at ff_hot.

Core bench (run M, extracted core): core_offset_mv 2.24 tt, 1.14 ss_cold, 2.98 ff_hot;
rect_ratio_60 0.041 / 0.027 / 0.031. The model fitted in run M puts the core's
rectification at 60 mVppd at 0.79 of its DC value at 100 Mb/s and 0.030 at 1.25 Gb/s (tt),
so the threshold at 1.25 Gb/s is about 318 mVppd (model) against 295 on the transistors at
ss_cold. On the schematic core with its estimated wire loads the core bench gave
rect_ratio_200 0.290 and rect_ratio_60 0.121 at tt, and the function bench asserted at every
corner (earlier working-tree runs, doc/design-notes.md). The gap is the drawn core's wiring
and well capacitance at its high-impedance nodes; the sizing variants tried so far are in the
design notes.

## Tools and commands

The project needs `signoff`, the project's sign-off command (`signoff help`), with ngspice 45,
Magic (device generators and extraction), Netgen, Python 3.11 with numpy, pytest and the
klayout module, make, and the SKY130 kit under `$PDK_ROOT`. Only a last line `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means that every item that failed is listed
in signoff/pending.

    make demo    # the function bench at tt: the macro wakes, asserts on 1.25 Gb/s, deasserts
    make test    # the test command: pytest, the core layout, signoff run on each
                 # configuration in signoff/, then the pending list and each bench's wall time
    make png     # doc/core_layout.png from the built layout
    make trim CORNER=tt SEED=3        # production trim on the transistors (MODEL=params.json
                                      # for the model); python3 -m okalinksense.trim --help
    make model-curves                 # the model at tt: threshold against code and rate,
                                      # noise and chatter (model figures)
    make stability-cells              # the stability bench's probed core copies, regenerated
    make datasheet-plots              # doc/datasheet_*.png from the last make test (matplotlib)

Runs outside CI, recorded in doc/outside-runs.md: `make crossings` (each block's shortest
bench at the crossing corners), `make wake-seeds` (no-signal wake window over 20 seeds at
their trimmed codes), `make release-seeds` (the release bench over 20 seeds), `make
ramp-halving` (threshold with the slow ramp's rate halved) and `make powerup` (VDD ramped
with PD high, then a release with no signal and a burst).

CI (`.ci/run`) installs what it uses and runs `make test`.

## Blocks

One block a file in design/, hand-written SPICE with the reason for each size beside the
device. The top `okalinksense` (design/okalinksense.spice) wires the leaves and is included
by the benches; the configuration lists the leaf cells.

| subcircuit (file) | ports | current at tt (supply bench, run M) |
|---|---|---|
| `okalinksense` (okalinksense.spice) | VDD VSS INP INN IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SD | 747 uA idle, 774 uA with signal, 1.31 uA in power-down |
| `okl_input` (input.spice) | VDD VSS INP INN INPA INNA | 0.83 uA (divider) |
| `okl_core` (core.spice; `okl_max` in max.spice, `okl_min` in min.spice) | VDD VSS INPA INNA VBN VBP OUTMAX OUTMIN | 582 uA idle, 609 uA with signal |
| `okl_vtoi` (vtoi.spice) | VDD VSS VBP PD OUTMAX OUTMIN AVGP AVGN PRESET | 20 uA |
| `okl_comp` (comparator.spice) | VDD VSS VBN VBP PRESET AVGP AVGN SD | 55 uA idle, 54 uA with signal |
| `okl_bias` (bias.spice) | VDD VSS IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VBP IDAC | 89 uA |

Port deviation from the plan's list: `okl_vtoi` has PD (its averagers' power-down state
needs it), no VBN or IDAC port, and a PRESET output; the bias cell's IDAC output lands on the
AVGN net in the top, which is the summing node. `okl_comp` takes PRESET from `okl_vtoi` in
place of PD, so that it is let go only after the averagers, and uses VBN only for its preset
current.

Power-down (PD high): VBP at VDD and VBN at VSS, so every mirrored current stops, except the
DAC's gate line, which stays biased from an always-on 0.48 uA sink so that IDAC is back
within 2 % about 30 ns after the release. The re-bias divider stays on. Both averager nodes
are held at VSS, the comparator is preset to the deasserted side and SD is low.

On the release a timer fed from VBP holds the averagers at VSS until the bias and the core
have settled (95 to 141 ns, release bench, run M). Kick capacitors then lift both nodes to
about their operating level with AVGN about 30 mV above AVGP, which is more than the no-signal
difference at a trimmed code, and the comparator's preset (PRESET, the kick inverted) lets go
once the kick is half-way up. V(AVGN) - V(AVGP) then settles from above to its no-signal
value, so a release with no signal never takes the comparator towards its trip, whether it
follows a burst, a long power-down or power-up. The release bench checks this at the trimmed
code after a release from power-down at the operating point and after 200 mVppd bursts
followed by 0.5, 2 and 10 us of power-down: SD stays low (release_quiet), V(AVGN) - V(AVGP)
stays within 1 mV (about one comparator-offset sigma) of its settled value or above it
(release_dip), and its least value stays at least 5 mV above its value when SD rises on a slow
threshold ramp (release_margin).

## Layout

`layout/core.py` draws okl_core into build/gds/okl_core.gds when the project is built (the
GDS is never committed). The devices come from Magic's generators, and klayout.db places them
in two rows of islands about a shared routing channel, p-channel devices above it and
n-channel devices below it, each island one well. Left to right the groups are the max
circuit's half a, the min circuit's half a, the shared bias devices, then the min and max
circuits' halves b mirrored, so each matched group has its centroid in the middle of the cell,
and each group starts at the same x in both rows. Every device in a row has the same
orientation, the islands on a supply well carry dummies at both ends, and the followers with
their body on their source sit in isolated p-wells over deep n-well. Neighbouring isolated
p-wells share one deep n-well, parted by n-well strips. Wells are drawn tight to their
devices, because a well on a signal net loads that net. Each island has its own well or
substrate tap. Nets run on metal3 tracks in the channel, reached on metal2 from the upper row
and on metal4 from the lower row, and every port is labelled on metal3.

![okl_core layout](doc/core_layout.png)

signoff/okl_core.toml (kind analog) judges the drawn core alone: DRC in KLayout's deck and
Magic's full rules, LVS with Netgen, capacitance extraction, and its own row dead_zone_k on the
extracted core at tt, ss_cold and ff_hot. In signoff/okalinksense.toml the core has its
`layout` key, so every bench there simulates the extracted core (the headroom bench probes
devices by name and uses the core's schematic cells for its operating point, and the
stability bench uses probed schematic copies of the cells).

## Review table (design review of the architecture plan, DR1-DR11)

The cases of the two later reviews (S1 to S9 and R1 to R5) are listed with their tests and
status in doc/design_review.rst.

| DR | finding, in short | test or run that covers it | status |
|---|---|---|---|
| DR1 | sign between V-to-I and comparator | `dcsign` bench: V(AVGN) - V(AVGP) at zero input at codes 0, 16, 31 and its step; project rows `dc_sign_code0`, `dc_sign_step`, `dc_sign_step_high` | met at every corner (run M) |
| DR2 | stack headroom at low supply and cold | `headroom` bench (project row `headroom`, at least 50 mV) | unmet at every corner in core devices (run M), pending |
| DR3 | power-down state, false SD on wake | `function` bench's no-signal window (100-600 ns; no figure if SD rises); `release` bench (releases after bursts and power-down); second review case 1 (doc/design_review.rst) | no SD in the window at every corner (run M, at most 0.09 mV); release rows met at every corner (run M) and over 20 seeds (make release-seeds, doc/outside-runs.md); code 0's threshold below the plan's 22 mVppd (pending, dac_code0) |
| DR4 | DAC step and range against mismatch | `threshold` prints code and untrimmed_mvppd per corner and seed | printed (run M): tt code 13, untrimmed 69.7 mVppd; 20 of 20 seeds trimmed, codes 4-24 (the comparator's built-in offset and a 13 % larger step, design notes) |
| DR5 | trim with hysteresis and memory | tests/test_trim.py (synthetic comparator: exact landing, swapped polarity, missing result, end of range, no reset lands wrong); one mismatch draw: tests/test_ngspice.py | tests pass (make test) |
| DR6 | held-level stop and the coupling corner | `function` bench's held-level stop (deassert_held_ns) | not measured with the extracted core, which gives no assert (run M; pending under function) |
| DR7 | power-up settling of VCM | `powerup` bench (`make powerup`, outside CI); the datasheet asks PD high for 4 us after the supply ramp | run on 9586e28 (doc/outside-runs.md): SD quiet through the ramp, the wait and 1 us after the release; no assert on the 1.25 Gb/s burst with the extracted core, pending |
| DR8 | rate budget, hand-over | `core` bench: core_bw_max_ghz, core_bw_min_ghz, handover_ps, rect_ratio_200, rect_ratio_60; `rate` bench | project rows on the core bench (run M); unmet with the extracted core, pending with rate_1g25 |
| DR9 | loser recovery and current split | `supply` bench prints each block's share; loser clamps in okl_max and okl_min | run (run M): input 0.83, core 582, V-to-I 20, comparator 55, bias 89 uA idle at tt; loser clamps in place |
| DR10 | held-code drift margin | `threshold` at every corner | held_code_threshold met at every corner with the extracted core (run M) |
| DR11 | CI time | `make test` prints each bench's wall time (tools/walltimes.py) | printed by make test |

## Repository

- design/: the circuits. benches/: ngspice decks. okalinksense/: measurements, the trim
  search and its command (trim.py, tester.py), the model (model.py) and its block
  characterisation (characterise.py), and the command benches
  (`python3 -m okalinksense.bench threshold|threshold_halved|static|static_halved|held|rate|wake|quiet|release|model`).
- tools/: bench wall times, the stability bench's probed copies (generated into
  benches/stability_cells.spice) and the datasheet's plots.
- tests/: pytest tests of every measurement and of the trim; tests/cases/: inputs written by
  the project.
- layout/: the core's layout script and the PNG writer.
- signoff/okalinksense.toml: the configuration (kind models) with the leaf cells, benches,
  project rows and the circuit fault; it includes the locked signoff/okalinksense.limits.toml.
  signoff/okl_core.toml: the drawn core (kind analog) with the layout fault.
  signoff/runs/outside.toml: the crossing corners and bench modes of the runs outside CI.
  signoff/pending: every item not met or not built yet.
- tests/faults/: the planted faults, each a patch that signoff applies to a copy: the DAC
  wired to AVGP instead of AVGN (caught by dc_sign_step at every corner), the V-to-I
  degeneration resistor with half its squares (it moves the model's V-to-I gain; caught by
  vtoi_gain at every corner) and the isolated p-wells' taps left unstrapped (caught by LVS).
- doc/design-notes.md: design failures met, with cause and fix, and the offset budget.
  doc/design_review.rst: review cases taken into the design, S1 to S9 and R1 to R5 with their
  tests and status. doc/outside-runs.md: results of the runs outside CI.
