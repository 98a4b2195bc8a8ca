# okalinksense: design notes

Each design failure met on the way, with its cause and fix. Figures name the run that made
them and are from schematics unless a note says the core was extracted.

## Input coupling (okl_input)
- The limiting amplifier's 0.9 V common mode leaves the PMOS level shifters no headroom at
  1.62 V and -40 C, so each pin is AC-coupled and re-biased to VCM, about VDD/4.
- Cc is 2.0 pF (1000 um^2 MIM), at least 20 times the ~80 fF load of INPA or INNA, so the
  attenuation is fixed (about 4 %) and the trim absorbs it. The bottom plate faces the pin,
  the low-impedance side; its parasitic is estimated at 0.04 fF/um^2.
- Rb is 80 kohm, so fc is about 1.0 MHz nominal and under 2 MHz at low resistors and
  capacitors: a pattern that stops on a held level decays in time.
- The divider (2.0 Mohm in all, 0.9 uA at 1.8 V) stays on in power-down, so a wake needs no
  recharge. Its Thevenin resistance of 375 kohm with the 2 pF decoupling gives tau 0.75 us:
  VCM is within 1 % about 3.5 us after VDD comes up (hence the power-up bench's 4 us wait).

## Threshold DAC step twice the plan's (okl_bias)
- Seen: a direct ngspice operating point of okl_bias alone at tt (IDAC into 0.25 V, codes 0,
  16, 31) gave 0.87, 2.86 and 4.73 uA: about 124 nA a unit, twice the ~64 nA that the plan's
  2.0-2.5 mVppd step needs.
- Cause: the unit pfet W=0.42 L=8 on VBP runs at a higher current density than the hand
  estimate took.
- Fix: unit length 16 um (0.45, 1.47 and 2.43 uA at codes 0, 16 and 31, same run), which also
  doubles each unit's gate area for matching.

## Averager common mode too high for the comparator (okl_vtoi)
- Seen: with 30 uA tails the averagers sat at 0.55-0.57 V at zero input (operating point of
  okl_vtoi with okl_bias, tt).
- Cause: the common mode is It*RL, and a PMOS comparator pair on 0.55 V inputs has no tail
  headroom at 1.62 V, -40 C (VSG about 0.98 V there at short L).
- Fix: 20 uA tails (0.38-0.40 V at tt, same run). 2/gm rises to about 3.6 kohm, still about a
  seventh of Rs, so Rs keeps setting the gain.

## Equalised averagers could raise a false SD on wake (okl_vtoi)
- Seen: by analysis (second review of the plan, case 1), not yet by simulation of a failing
  circuit.
- Cause: equalised in power-down, AVGP - AVGN wakes at zero, above the upper trip for a
  comparator with a negative offset, before the threshold current has built up through the
  averager.
- Fix: in power-down AVGN is held at VDD and AVGP at VSS, with the load resistors opened; the
  no-signal window of the `function` bench shows SD low after release.

## Min cell's level-shifted feedback had no headroom (okl_min)
- Seen: estimate from scratch device runs at ss, -40 C, 1.62 V (not a cell run): an NMOS
  follower shift into the pull-down puts M3's drain at VGS4 + VGS(shift), about 1.55 V,
  leaving M5 no headroom.
- Fix: in the min cell M3's drain drives the NMOS pull-down directly; the max cell keeps
  the NMOS source-follower shift to M4's gate (the stack fix of the plan, section Stacks).

## Offset from unequal follower drain voltages (okl_max against okl_min)
- Seen: core offset +43 mV with M3 at L=0.15 and +14 mV at L=0.25 (core bench, tt, scratch
  runs).
- Cause: M3's drain sits near 1.3 V in the max cell and 0.7 V in the min cell, so its
  drain-voltage sensitivity and M5's output conductance do not cancel between the two.
- Fix (first cut): M3 at L=0.25, and the min cell's M5 set to W=15.6 (max: W=24) for zero
  offset at tt. It does not track: about -11 mV at ss -40 C 1.62 V and +42 mV at ff 85 C
  1.98 V (core bench, second pass). Later fixed by a cascode in the max cell (see 'Core
  offset of +42 mV at ff_hot').

## Min clamp drained from VDD, then a shared limiter (okl_min)
- Seen: at 200 mV differential the clamp pushed 320 uA through the losing M3 and 416 uA
  through the winning pull-down (tt). With one limiter for both cells, the winner's clamp
  conducted backwards and starved the winner's M3 (OUTMIN 0.43 V instead of 0.33 V at ss).
- Fix: a current limiter for each cell's clamp.

## Max pull-up widened: phase margin lost (okl_max)
- Seen: M4 at W=16 (to keep M8 saturated at ss -40 C) left the one-winner loop at 12-20 deg.
- Fix: M4 back to W=8; M8's headroom then came from raising M8 to 40 uA (below).

## Cells never handed over at 1.25 Gb/s (okl_core)
- Seen: whole macro at tt, 200 mVppd 1010 at 1.25 Gb/s: OUTMAX and OUTMIN moved in phase
  with the bit period and their mean difference was about 18 mV against about 80 mV at low
  rate; SD did not assert (scratch run of the function deck, first-cut core).
- Cause: the losing cell's M3 drain (D3) railed, about 0.75 V from its tie value, and the
  max cell's M4 gate could fall only through M8's 20 uA into about 50 fF (0.7 ns).
- Fix: the loser clamps hold D3 about 0.15 V from the tie, M8 raised to 40 uA, the min
  pull-down's gate load halved, M3's body on its own source (isolated p-well: k from the
  body effect was 0.72). Result (core bench, tt): the rectified mean at 1.25 Gb/s is 0.56 of
  the low-rate mean at 200 mVppd (0.22 before) and 0.31 at 60 mVppd; the function bench
  asserts 45 ns after a 200 mVppd burst begins.
- Open: hand-over is still about 740 ps to 90 %. When the cells swap, OUT does not move, so
  the two D3 nodes integrate gm3 x delta into about 25 fF with no feedback; a tighter clamp
  leaks at the tie and costs k and offset. Next: more gm3 per D3 capacitance or a small-swing
  level shift with gain; the rate row waits for it (and for the extracted core).

## Max clamp leaks at the fast corner (okl_max)
- Seen: core bench at ff 85 C 1.98 V: offset +42 mV and k 0.32; the max clamp leaks 25 uA at
  the tie.
- Cause: the clamp reference does not track the M4 tie current, (I6 - 2 I5)/2, a small
  difference of an NMOS and a PMOS mirror.
- Fix: the clamp and its replica at L=0.5, which removed the drain-voltage part of the leak
  (1.4 uA at ff_hot; see 'Core offset of +42 mV at ff_hot'). A reference that tracks the M4
  tie current has not been built.

## Comparator hysteresis from cross-coupled loads (okl_comp)
- Seen (comparator bench, tt): cross-coupled NMOS loads on the pair's drains gave windows
  of 0.5, 1.2 and 10.5 mV for size ratios 1.075, 1.2 and 1.4; a cross-coupled PMOS latch in
  the second stage gave 2.3 to 16.2 mV for 1.075 to 1.175 and -29 / +40 % over corners.
- Cause: the window followed the short-L devices' output conductance and channel-length
  modulation, not the size ratio.
- Fix: hysteresis from a current Ih (a VBP mirror ratio) steered by SD between the two
  sides of the first stage, trip points +-Ih (1/gm + RD), symmetric by construction;
  window 9.65 mV at tt, 8.8 mV at ss -40 C 1.62 V, 10.6 mV at ff 85 C 1.98 V (with the
  corner's resistors). The cross-coupled pair stays only as a gain boost (ratio 0.75).

## Comparator window followed the DAC unit (okl_comp)
- Seen: with Ih from a DAC-like unit (W=0.42 L=8) the window moved +18 % at ss.
- Fix: Ih from an L=0.5 mirror ratio, its 1:12 pair at L=4 (window 8.3-9.9 mV over five
  mismatch seeds against 6.6-11.1 mV with L=0.5).

## Comparator offset about 7 mV sigma (okl_comp)
- Seen: five tt_mm seeds of the comparator bench: trip centres +0.7, -1.5, -5.2, -8.3,
  +11.0 mV.
- Cause: the input-referred resistance 1/gm + RD (about 13.5 kohm) multiplies every mirror
  and load mismatch; the stage-2 loads are small (2 um^2).
- Fix: see 'Comparator offset and the averager gain' below.

## A BSIM bin fault (okl_comp)
- Seen: an nfet W=7 nf=7 (1 um fingers) at L=0.5 stopped ngspice ("Pclm is not
  positive").
- Fix: W=1 with m=12 for that mirror (the copies share one mismatch draw; it is not a
  matched pair).

## Hysteresis and threshold centre with the first-cut core (threshold bench)
- Seen: threshold bench at tt with the first-cut core: trim landed at code 4, untrimmed
  (code 16) 98 mVppd, hysteresis 6.9 dB.
- Cause: the first-cut core's small rectified gain put 60 mVppd at a low code, where the
  threshold current is small against the comparator's fixed window.
- Fix: the second-pass core (above) brought trim to code 9, untrimmed 79 mVppd, hysteresis
  5.7 dB (threshold bench, tt, whole sign-off run). Then the comparator's hysteresis current
  was cut from 1/12 to 1/22 of its reference (window about 5 mV) and the DAC unit lengthened
  from L=16 to L=20: code 15, untrimmed 61.2 mVppd, assert 59.1, deassert 42.9 mVppd,
  hysteresis 2.8 dB (`signoff sim ... threshold --corner tt --samples 0`).

## 13 uA in power-down (okl_vtoi)
- Seen: supply bench at tt: pd_ua 12.9 against the 2 uA row; the V-to-I block's share in
  power-down was 11.0 uA (a copy of the supply deck with power-down shares).
- Cause: AVGN is held at VDD in power-down, and the pair's body is on its own source: MA's
  drain junction to that body was forward-biased and fed Rs, and MB (gate on OUTMIN, about
  0.1 V in power-down) passed the current into AVGP, held at VSS.
- Fix: NMOS switches in both pair drains, open in power-down (0.43 nA left in the block,
  same run).

## Phase margin of the max circuit's tie not readable (stability bench, open)
- Seen: stability bench, tt, ss_cold, ff_hot: the max circuit's closed-loop response at
  the tie has a capacitive feed-through floor (|H/H0| 0.1-0.2 above 10 GHz); its phase never
  reaches -90 degrees, so the second-order reading refuses it and max_pm_deg is not printed.
  The other three cases read 63 (max, one winner), 67 and 68 degrees (min, tie and one
  winner) at tt; 51, 64, 66 at ss_cold.
- Tried: a least-squares fit of H0 (1 + s/wz) / (1 + 2 zeta s/w0 + s^2/w0^2) to the complex
  response, with a residual bound of 0.05 |H0| (5 % of H0 near f0 moves the margin by about
  2.5 degrees). Every case at every corner missed the bound (residual 0.08-0.19); with two
  zeros and three poles the residual fell to 0.2-5 % but zeta swung from 0.25 to 0.6 with the
  fitted span. The loops run through three nodes (OUT, D3, G4) with the level-shift node as
  a fourth pole in the forward path: not one pole pair. The fit was dropped.
- Next: a loop-gain reading needs an injection point in the loop; this stays open in
  signoff/pending (stability_max).

## Core offset of +42 mV at ff_hot (core and dcsign benches)
- Seen: core bench, ff_hot: core_offset_mv +42 (tt near 0); dcsign at ff_hot gave
  V(AVGN) - V(AVGP) = -34 mV at code 0 (sign of DR1 lost), and the function bench at
  ff_hot saw SD high in the no-signal window.
- Cause: two things that only the fast, hot, high-supply corner shows. The max cell's
  level-shift devices (M3) saw a different VDS from the min cell's, so their currents
  parted with the supply; and the loser clamp at L=0.15 leaked about 25 uA through DIBL at
  ff_hot, all into one side.
- Fix: a cascode (MK, W=24 L=0.15) on each M3 drain of the max cell, its gate from a
  replica stack, so M3's VDS follows the min cell's; clamp and its replica at L=0.5; the min
  cell's M5 at W=21.8 to centre the offset; the max sink M6 in 2 um fingers.
- After: core_offset_mv +3.2 tt, -3.5 ss_cold, +9.6 ff_hot; dcsign ff_hot code 0 -2.3 mV
  (still missed, stays in signoff/pending), steps met; function_typical 441.6 ns at tt
  (schematic, `signoff sim signoff/okalinksense.toml function --corner tt`).

## Headroom at ff_hot lost with the cascode change (headroom bench, open)
- Seen: headroom bench, ff_hot: min cell M4b's VDS - Vdsat from +12.0 mV (before the
  max-cell cascode and the min cell's M5 at W=21.8) to -16.2 mV after it (whole sign-off
  run, commit 358923f; schematic). tt 150.0 mV and ss_cold 40.3 mV (V-to-I tail).
- Cause (run E, headroom bench on the core's schematic cells, 100 mV winner): the worst
  devices are the winning min cell's pull-down M4b (-38 mV tt, -458 mV ff_hot) and, at
  ff_hot, its D3 current source MPb (-65 mV). OUTMIN sits one follower VGS below the shifted
  input, near 0.15 to 0.24 V with the input re-biased near VDD/4, so M4b (W=2 L=0.5, kept
  small for a short hand-over) works with a VDS of about 0.2 V. To sink its share it needs a
  large overdrive, so it is in triode, and D3 rises until MPb loses saturation too. The
  triode pull-down lowers the winning cell's loop gain, which is one reason for the dead-zone
  gain of 0.87 at ff_hot.
- Attempts recorded under 'Extracted core slower than its schematic': min M4 W=4 (G1) and
  W=8 (G5) lower its overdrive, but they load D3 and dropped k to 0.86 and 0.78. A higher
  input common mode would lift OUTMIN, but the shifter then loses its headroom at 1.62 V and
  -40 C (the reason for the re-bias).
- Open: listed in signoff/pending under headroom.

## Six of 20 mismatch seeds outside the trim range (threshold bench, open)
- Seen: 20-seed threshold run at tt (commit 358923f; schematic): 14 seeds trim to
  58.9-60.6 mVppd; four are above 60 mVppd at code 0, one is below it at code 31, and at
  one (seed 17) SD is high with no signal already at code 16. Untrimmed thresholds of the
  seeds that trimmed run from 31 to 92 mVppd.
- Cause (likely, not yet split by block): the comparator's offset, about 7 mV sigma
  (above), and the core's offset mismatch, together wider than the DAC's range.
- Fix: open (stage 2): a per-block offset run over the seeds first, then larger
  comparator loads or core devices, and the DAC range last. Listed under
  trimmed_threshold in signoff/pending.

## Command benches (okalinksense/bench.py)
- signoff starts a command bench once for each corner and sample with SIGNOFF_HEADER,
  SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP. A bench that can't make a
  figure exits non-zero and prints none.
- One ngspice session a bench: the deck is read once, so the trim steps and the measurement
  after them see one mismatch draw. Every input program is a PWL source in series with the
  others, switched on by its delay parameter (1 s keeps it off at 0 V with no breakpoints)
  and scaled by its gain parameter; both change by alterparam and reset, which keeps the draw.
  TRIM levels are DC sources changed by alter. Trim runs at 27 C and 1.8 V on the corner's
  process; a measurement at the corner's temperature sets it with `option temp` after reset.
- Threshold ramps, in units of the expected threshold E: fast 0 to 0.6 E in 200 ns, slow
  0.6 E to 1.3 E, slow down 1.3 E to 0.25 E. The slow rate is 10 mVppd/us at E = 60 mVppd,
  so the averager (tau 33 ns) lags by 0.33 mVppd, 0.55 % of the threshold.

## IDAC drifted +37 % at ss_cold (okl_bias)
- Seen: bias cell alone, transient: IDAC at code 16 1184 nA at tt 27 C 1.8 V, 1626 nA at
  -40 C 1.62 V, 933 nA at 85 C 1.98 V.
- Cause: W=0.42 L=20 units mirrored a VBP set by L=0.5 devices, so the ratio followed the
  threshold voltage's dependence on length.
- Fix: units and their diode at one length, L=4 (W=0.42, about 26 nA a unit), one instance
  each. The diode is 16 units cascoded by a copy of the bit switch, so it sees the units'
  drain voltage. dac bench: drift 0.00 / +0.64 / -0.51 % at tt / ss_cold / ff_hot.
- Met on the way: the diode drawn as one nf=6 device moved the ratio with process (3.16 at
  ff against 3.00 at tt), fixed by identical single-finger devices; off bit switches at
  L=0.15 leaked at 85 C (IDAC +7.5 % at ff_hot), fixed by switches at L=0.5; a DAC sink whose
  drain voltage differed from the reference's gave -3.6 % at ss_cold, fixed by a
  series-finger sink; m= copies of the unit gave a DAC gain sigma of 16.7 % over seeds
  because they share one mismatch draw, fixed by separate instances (6.5 %).

## DAC line and the wake (okl_bias)
- Seen: with the DAC gate line on VBP, VBP rises to 90 % in about 20 ns after the release
  but IDAC is then still 3-5 % off. A 3.4 pF decoupling capacitor on the line left it
  unsettled 1 us after the release.
- Cause: in power-down the units sit in triode with no current; at the release their drains
  fall from VDD to about 1.15 V and their charge pulls the gate line.
- Fix: the line (vbd) stays biased through power-down from an always-on 0.43 uA sink of five
  reference fingers in series; an awake-only copy at the same density adds 8.6 uA and the gm
  that takes up the drain charge. No decoupling capacitor. dac bench: IDAC within 2 % in
  25.5 / 28.8 / 21.9 ns (tt / ss_cold / ff_hot); 20-45 ns over 5 mismatch seeds at tt. The
  error during settling is on the safe side (IDAC high). Power-down current rose from 0.84 to
  1.26 uA (supply bench, tt), inside the 2 uA row.
- Met on the way: long-L stacked VBP sinks dumped their channel charge onto IBIAS at the
  release (+70 mV); fixed with L=0.5 fingers, the DAC ratio made by series stacking.
- The unit rows of design/bias.spice were first written out by a scratch script while the
  sizes were chosen; the file is maintained by hand.

## V-to-I tail headroom and offset (okl_vtoi)
- Seen: headroom bench, ss_cold: the V-to-I tail at 40.3 mV, then 28 mV with 20 uA tails at
  a longer length; V-to-I offset sigma 6.8 mV with the small tails (scratch, 12 seeds, tt).
- Cause: the tail's Vdsat is fixed by VBP's density, so only the pair's VSG can move; a tail
  mismatch lands at the averagers as delta x It x RL whatever Rs is.
- Fix: 10 uA tails at W=36 L=2, a W=80 L=0.15 pair (lower VSG), VBP line raised to 60 uA so
  it still wakes in about 20 ns with the larger tail gates. Tail headroom 623 / 105 /
  1159 mV (tt / ss_cold / ff_hot, headroom bench); the pair adds 13 fF on each of OUTMAX
  and OUTMIN (54 fF gate capacitance at ss_cold).

## Min circuit phase margin 24 degrees (okl_min)
- Seen: stability bench (Middlebrook loop gain, probed copies), min circuit: 23.9 / 21.4 /
  27.3 deg at the tie (tt / ss_cold / ff_hot).
- Cause: the level shifters drained into OUT (to hold their VSD at VGS3), which coupled OUT
  into X through M1.
- Fix: each shifter drains into its own node C, held one VGS below X by a small follower M9
  and sunk by 60 uA. VSD1 still does not follow the input, and OUT no longer reaches X.

## Dead-zone gain 0.78 and unequal drain voltages (okl_max, okl_min)
- Seen: core bench, tt: k 0.78; min cell M5 at W=21.8 against 24 to centre the offset.
- Cause: the max clamp leaked at the tie (1.5 uA that vanishes on a win) and M5 ran at VSD
  0.25-0.33 V, next to its Vdsat, so its current moved with D3. A cascode on the min M5
  alone, referenced to a replica of the max D3 level, missed equal VSD5 by -79 to +132 mV
  over corners.
- Fix: M5 cascoded in both circuits from identical bias chains, M3 cascoded in both from
  identical chains, a clamp reference at an eighth of M4's tie density; matched devices
  equal in both circuits (no W=21.8 patch). core_dc: k 0.933 / 0.913 / 0.920, offset
  0.78 / 0.46 / 1.10 mV (tt / ss_cold / ff_hot).

## Hysteresis back on the cross-coupled loads (okl_comp)
- Seen: the first cut's window came from a current steered by SD; its cross-coupled pair sat
  at 0.75 of the diode and gave none (the older note 'Comparator hysteresis from
  cross-coupled loads' explains why). With the cross-coupled loads at a ratio above 1, the
  loaded side's device sits at VSD 0.2 V (triode) until the trip, so channel-length
  modulation at L=2 took about half of the drawn ratio (loads at L=6 gave a 16 mV window).
- Seen: window 7.65 mV at tt, 6.00 mV at ss_cold, 9.07 mV at ss 85 C (comp bench); -7 % at
  1.62 V.
- Cause: the weak-inversion pair's 1/gm sets the step, so the window follows absolute
  temperature; the off side also slides about 1 V before the latch regenerates. The supply
  term came from the offset-current copies leaving saturation as their drains fall with VDD.
- Fix: ratio 1.045 on W=8 L=2 loads, diode loads and copies at W/L = 1 (L=8). The supply term
  is gone; -9 % of window remains at -40 C. threshold bench: 2.99 / 2.84 / 2.84 dB (tt /
  ss_cold / ff_hot); 2.22-5.20 dB over 20 trimmed seeds at tt (two above 4.5 dB).

## Comparator offset and the averager gain (okl_comp)
- Seen: sensitivity runs (each group scaled by 3 in W and L): the pair and the VBP offset
  currents each gave about 1.7 mV of the 2.31 mV centre sigma, the loads 0.9 mV.
- Fix: input pair W=800 L=0.25 (200 um^2 each), degeneration L=6, diode mirrors W=8 L=8,
  offset currents W=24 L=3. Centre sigma 1.59 mV over 8 seeds (comp bench), 1.08 mV over 48
  seeds (own harness, same seeds as signoff). Longer devices on VBP (L=8 mirrors) brought it
  to about 1.16 mV but tripled the delay and wake (about 4 pF on VBP): VBP-gated devices
  stay at L of 3 or less.
- The pair adds about 0.55 pF to each averager node, so the averager capacitors were cut to
  0.55 pF to hold tau near 49 ns (estimate, not simulated).

## Wake preset near the operating levels (okl_vtoi, okl_comp)
- Seen: with AVGN preset at VDD, wake took five averager time constants (259 ns at
  ss_cold). A near-level preset released at the PD edge asserted SD with no signal at tt
  (AVGP - AVGN reached +47 mV).
- Cause: OUTMAX - OUTMIN is 1.27 V in power-down and for 50-60 ns after the release, while
  the core's bias comes back; the rail preset had hidden it.
- Fix: both averagers held at VSS in power-down (no current); after the release a VBP copy
  charges a timer capacitor, and when it fires (55 ns after PD at tt, 62 ns at ss_cold) the
  holds open and kick capacitors lift both nodes to about their operating level, AVGN about
  20 mV higher (30 mV since 'SD after a release at ss_cold'). The holds are at L=0.5: at
  L=0.15 their leakage at ff_hot lowered the V-to-I gain from 0.75 to 0.61 and offset
  AVGN - AVGP by +1.45 mV. The timer fires after IDAC is within 2 % (22-29 ns, dac bench).

## The rectifier too slow at 1.25 Gb/s (okl_core, open)
- Seen: core bench, tt: rectification ratio at 60 mVppd 0.19 (first cut 0.17), hand-over
  1081 ps. A core that met the phase margins, k and offset (cascodes on M5 and M3 in both
  circuits, min M4 at W=12 L=1.2 for phase margin) fell to 0.013 at 60 mVppd and 0.086 at
  200 mVppd, and the whole macro no longer asserted on the function bench's 200 mVppd burst.
- Cause: when the inputs swap, OUT does not move, so each D3 node integrates gm3 x delta into
  its own capacitance with no feedback. The min M4's gate area, used as compensation, put
  about 120 fF on D3; a long cascode on M3 sat in triode in the loser and loaded D3 as well.
  Swapping cells showed that the min circuit carried most of the loss.
- Tried for the 0.85 / 75 ps target (core bench, tt): lighter cascode gate lines (0.017 at
  60 mVppd); a tighter or stronger max loser clamp (0.012-0.023, k at ff_hot 0.87-0.90);
  more gm3 per D3 capacitance (0.010, k at ss_cold collapsed); raising the max sink M6 or
  M7/M8 for more M4 gm (phase margin 10-32 deg, poles near 1-1.5 GHz from OUT loaded by the
  V-to-I pair).
- Kept: the min circuit's current carried mostly by a fixed sink (M6, about 75 uA), so M4
  can be small (W=2 L=0.5), the cascode on M3 short (W=12 L=0.15), and the min clamp
  reference just below D3 at the tie (RN1 W=4 L=0.3). Core bench, schematic: 0.290 / 0.121
  at 200 / 60 mVppd and hand-over 1803 ps at tt, 0.261 / 0.104 and 1790 ps at ss_cold. The
  clamp level sets both the ff_hot assert and k: RN1 at W=6 gives k 0.903 at tt and a
  positive code-0 sign at ff_hot but loses the ff_hot assert. The target stays open.

## Offset budget (RSS, threshold referred)
Scratch runs at tt over 12 mismatch seeds (schematic), with the signal gain of 0.368 mV at the
averagers per mVppd and a V-to-I gain G of 0.88 (AVGN - AVGP per mV of OUTMAX - OUTMIN). The
comparator line is from the comp bench over 5 seeds.

| contributor | sigma at the averagers | sigma, mVppd | area | capacitance added |
|---|---|---|---|---|
| core (OUTMAX - OUTMIN sigma 5.32 mV x G) | 4.7 mV | 12.7 | cells as drawn | on the signal nodes |
| V-to-I tails, W=36 L=2 | about 3.2 mV | about 8.7 | 72 um^2 each | about 0.4 pF each on VBP |
| V-to-I pair, RL and switches | about 2.0 mV | about 5.4 | 12 um^2 per pair device | 54 fF on each of OUTMAX and OUTMIN |
| V-to-I total (measured) | 3.75 mV | 10.2 | | |
| DAC scale at code 16 | 1.06 mV | 2.9 | diode 16 x 1.7 um^2 | none on the signal path |
| comparator (centre sigma) | 0.98 mV | 2.7 | pair 200 um^2 each | about 0.55 pF on each averager |
| RSS | 6.2 mV | 16.9 | | |

The untrimmed sigma misses the 8 mVppd aim, mainly through the core. A tail error lands at the
averagers as delta x It x RL, so neither Rs nor It removes it; tails at W=48 L=4 would halve
the V-to-I's share but slow VBP's wake. A larger RL made no difference.

## Extracted core slower than its schematic (okl_core, open)
- Seen: core bench, tt, extracted core in the whole macro: rectification ratio 0.121 at
  200 mVppd and 0.041 at 60 mVppd, hand-over 1923 ps, max bandwidth 0.40 GHz, against 0.290,
  0.121 and 1803 ps on the schematic with its estimated wire loads. The function bench then
  missed the 200 mVppd assert at every corner.
- Cause: the extracted wiring, about 30 fF on each D3 node, 45 fF on each X, 88 fF on OUTMAX.
  It is mostly local to the devices and their wells, not the track length. The same
  extracted devices with every wiring capacitor deleted give 0.329, and deleting one group at
  a time gives 0.240 (D3), 0.212 (X), 0.181 (bias lines), 0.176 (C and G4), 0.160 (INPA and
  INNA) and 0.145 (OUT). Folding the one-row layout (546 by 40 um) into two rows about a
  shared channel (254 by 53 um), with isolated p-wells sharing deep n-wells and wells drawn
  tight, cut the area by 40 % but moved the ratio only from 0.121 to 0.120 and D3 from 33 to
  32 fF. The two-row layout is kept.
- Mechanism (waveforms of the 1.25 Gb/s chain, tt): each D3 node is a slewing triangle of
  about 0.4 V that lags the input by half a bit. The max loop's gain-bandwidth is
  gm4 x A7 / C(D3), and M4 at W=4 L=1 carries 25 uA at a VSG of 1.3 to 1.6 V, so gm4 is near
  0.1 mS and the loop is near 135 MHz. The X node's pull-up is M2's 38 uA into about 80 fF.
  The min circuit's loser injects its clamp current into OUTMIN, so its winner's D3 travels
  about 0.3 V between the clamp and the level at which M4 sinks that current. The max cell b
  stays the loser through the whole pattern, because the difference of the two D3 nodes has
  no restoring force.
- Tried (core bench at tt on the extracted core unless stated, working-tree variants, ratio
  at 200 mVppd): all bias currents 1.3 times 0.183 (806 uA); M2 and MS doubled 0.213
  (875 uA); 1 pF on every bias line 0.143; the max clamp replica at a quarter and a half of
  M4's density 0.139 and 0.131; max M4 W=16 L=0.5 0.151 (max bandwidth 0.65 GHz) but the
  one-winner phase margin fell to 37.5 deg (stability bench with extracted loads); the min
  fixed sink halved -0.04 for the min circuit alone; min M4 W=4 0.180 with k 0.80; the
  cascode gate VK lowered 0.186 with k 0.77; a density-matched max clamp 0.119.
- Best found (variant G8: max M4 W=8 L=0.5, M5 and MP W=32, max M6 W=36, min M6 W=20, min M4
  W=4, M1 W=32, M2 W=20, MS W=14, M9 out of its isolated p-well, max clamp and replica W=2):
  0.298 at tt, 0.186 at ff_hot and 692 uA. Variant G7 (G8 with M9 in its well) asserted on
  the function bench at tt (645 ns), and no variant asserted at ss_cold or ff_hot. G8 broke three rows that are met: the max one-winner phase margin 36.9 deg at
  ss_cold, the code-0 sign at ff_hot (-1.44 mV, dcsign bench) and the hysteresis over the
  trimmed seeds (2.03 to 5.45 dB, threshold bench, 20 seeds, tt), the last through k 0.83.
  Cutting M4 to W=6 and the V-to-I pair to W=48 brought the margin back to 45.1 deg at tt,
  48.0 at ss_cold and 49.4 at ff_hot, with the function met at tt (838 ns), but left the sign
  and the hysteresis. A min clamp reference that fixes the sign (RN1 W=6 to 10) loses the tt assert.
  The core is therefore left as it was, and the rows stay open. A faster min circuit needs a
  loser that does not feed its clamp current into OUTMIN, which is a change of the buffer,
  not of its sizes.

## Wake preset released too early with the extracted core (okl_vtoi)
- Seen: function bench, ff_hot, extracted core: SD high for about 150 ns in the no-signal
  window; AVGP - AVGN reached +10.8 mV 100 ns after the release.
- Cause: the holds opened 55 ns after the release, while OUTMAX - OUTMIN was still 0.6 V on
  its way down from 1.52 V in power-down.
- Fix: timer capacitor from 5.7 to 9 um square (2.5 times), so the holds open about 2.5
  times later; no SD in the window at ff_hot (same bench).

## VBP current spread with mismatch (okl_bias)
- Seen: comp bench over 8 seeds at tt: comparator current 22 to 58 uA, against 40 to 49 uA
  with the earlier bias cell.
- Cause: the VBP line's sink was one W=0.5 L=0.5 finger with m=24, and copies made with m
  share one mismatch draw, so the whole line followed one small device.
- Fix: 24 separate instances of the finger, each with its own draw: 31 to 43 uA over the
  same seeds (comp bench, `--samples 8 --seed 1`). The DAC's awake-only diode (m=16 copies
  of the unit) still shares draws in groups of 16; it sets the DAC scale, which the trim
  takes out.

## Min circuit missed the 200 mVppd assert at ff_hot (okl_min)
- Seen: function bench, ff_hot, schematic core: no assert on the 200 mVppd burst while tt
  and ss_cold asserted.
- Cause: OUTMIN sits at about 0.24 V there, which puts the winner's M4 in triode, and D3
  swings 0.5 V between the clamp and the winner.
- Fix: the clamp reference just below D3 at the tie (RN1 W=4 L=0.3): response_ns 755 at
  ff_hot (function bench, schematic). It costs k (0.873 at ff_hot, core_dc) and leaves the
  code-0 sign at ff_hot to the DAC's base current (see below).

## Trim range centred for the extracted core (okl_bias)
- Seen: 20-seed threshold run with the extracted core (whole sign-off run in the working
  tree): trims at codes 13 to 30, untrimmed 37.8 to 65.7 mVppd, and one seed below 60 mVppd
  even at code 31; dc_sign_code0 -0.22 mV at ff_hot.
- Cause: the extracted core's lower gain moved the untrimmed threshold down, so the range sat
  off centre, and the code-0 current no longer covered the ff_hot core offset.
- Fix: the DAC diodes cut from 16 to 13 units (and the awake-only diode from 320 to 256), so
  every unit carries about 20 % more: the nominal trims at code 14 (untrimmed 63.2 mVppd) and
  8 seeds trim at codes 6 to 24 (`signoff sim ... threshold --corner tt --samples 8 --seed
  1`); dc_sign_code0 +0.28 mV at ff_hot (dcsign bench); drift +0.63 % at ss_cold (dac bench).
  In CI's run A (README) all 20 seeds trim at codes 9 to 28, 56.3 to 59.9 mVppd.

## Headroom bench stopped on renamed devices (headroom bench)
- Seen: the headroom bench failed at every corner after the core and bias cells were
  reworked ("no such device or model name").
- Cause: it probes devices by instance name, and the rework removed or renamed them (min M10,
  the VBP sink XMNP); with the extracted core in place, core devices are renumbered too.
- Fix: the device list follows the cells' names, and the bench takes its operating point on
  the core's own schematic cells (okl_core_op), which an operating point sees exactly.

## Two-row core layout failed DRC at first (layout/core.py)
- Seen: signoff run signoff/okl_core.toml on the first two-row draw: a cycle of straps in the
  channel (upper and lower straps at one x), then metal3 minimum area and metal4 spacing at
  the lower row's strap feet, P+ tap straddling deep n-well and n-well spacing at the shared
  deep n-wells.
- Cause: both rows strapped on metal2, so two nets could need the same x; the lower row's
  via stacks left lone 0.4 um metal3 squares; a group's start was computed before the open
  deep n-well was closed.
- Fix: lower-row straps on metal4 (no strap order needed), metal3 feet 0.4 by 0.62 um, and
  the deep n-well closed before the next group's start is taken. DRC, LVS and the layout
  fault pass (run C).

## One seed out of the trim range with the two-row layout (okl_comp, okl_bias)
- Seen: CI run B (commit d453a4a, clean clone): sample 18 of the 20-seed threshold run did
  not assert at 60 mVppd at code 16, 8, 4, 2 or 1, and the trim ended at code 0 (an error).
  In run A, on the one-row layout, all 20 seeds trimmed at codes 9 to 28.
- Cause: the two-row layout extracts the same devices in another order, so each seed draws
  its mismatch differently. Sample 18 thresholds at 106.6 mVppd at code 16 and 58.5 mVppd
  at code 0 (ramps at tt on run C's netlist), exactly at the range's low end. The base
  current cannot drop to move the range, because it also holds the code-0 sign at ff_hot
  (+0.28 mV). The comparator's assert trip sat at +3.0 mV (mean of 20 comp-bench samples), so
  the sign row left 3 mV of unused margin there.
- First fix: the comparator's AVGN-side input device 5 % wider (W=840, nf=84), a built-in
  offset of -2.7 mV: trip points +0.31 and -5.92 mV, window 6.23 mV (comp bench, tt, mean of
  20 samples, working tree at 002ca74; the same in CI run E). A 7.5 % trial moved samples 18 and 7 by four codes (to 4 and 30). With 5 %,
  CI's 20 seeds trimmed at codes 3 to 29 (threshold bench, tt, and CI run D on 002ca74), but
  the 20 seeds of `make wake-seeds` then put one seed beyond code 31 (56.7 mVppd at code 31).
- Cause: the untrimmed threshold has a sigma of 16.4 mVppd (run D's seeds, threshold bench in
  the working tree at 002ca74, twice the 8 mVppd aim), about 6 codes, so the 32 codes cover only about 2.6 sigma each side.
- Fix: the DAC reference fingers (XMNK, and the awake-only XMNA at the same density) W=0.575
  instead of 0.5, which raises every unit by 13 % (IDAC at code 16 703 nA against 622 nA, dac
  bench, tt) and the step to about 2.3-2.6 mVppd. CI run E (2dfd0df, extracted core): the 20 seeds of CI
  trim at codes 2 to 25 (nominal 14), 56.4 to 59.6 mVppd, hysteresis 2.28 to 3.91 dB; the 20
  seeds of `make wake-seeds` (working tree) trim at codes 5 to 27. Held code (run E): 56.6 tt, 56.4 ss_cold, 63.1
  ff_hot mVppd, hysteresis 2.90, 2.46 and 2.90 dB. The larger base also lifts the code-0 sign
  to +0.49 mV at ff_hot (dcsign bench, run E). Sample 18 keeps exactly two codes below it, so the
  spread still decides the range; the core's offset is the largest share (offset budget).

## Lowest codes below the no-signal level (okl_comp, okl_bias)
- Seen: in the model work, the comparator's trip points fitted against the triangle's slope
  (3.7, 1.85, 0.93 and 0.46 mV/us at tt) move as slope^(2/3), and extrapolate to a static
  upper trip of about -1.96 mV and a static window of about 1.4 mV, against +0.31 and 6.2 mV
  on the comp bench's ramp. A transient of okl_bias, okl_vtoi and okl_comp with OUTMAX and
  OUTMIN held at the core's zero-input levels (0.396 and 0.394 V), PD released at 100 ns, then
  20 us: SD rises at code 0 at tt (by 1 us) and at code 1 at ff_hot (4.8 us, tt's core
  offset), and stays low at codes 1 and 2 at tt and 2 and 3 at ff_hot (working tree).
- Cause: the cross-coupled loads give little static hysteresis. Most of the window on a
  ramp is the comparator's delay at small overdrive, which is also why halving the ramp
  rate moves the threshold (doc/outside-runs.md). With the comparator's built-in offset
  that centres the trim range, the static upper trip lies above V(AVGP) - V(AVGN) at the
  lowest codes. The dc_sign_code0 row still holds, since it reads the sign of
  V(AVGN) - V(AVGP) and not the trip.
- Changed: with the comparator of 'Hysteresis mostly comparator delay' the static upper trip
  lies above the no-signal level at code 0, and SD stayed low for 20 us with no signal at code
  0 at tt, ss_cold and ff_hot (a scratch deck of the whole macro on the design of 9586e28, not
  kept as a bench). Code 0 asserts at about 9, 11 and 7 mVppd (model, run K), below the plan's
  22 mVppd (signoff/pending, dac_code0).

## V-to-I gain over the corners (okl_vtoi)
- Seen: vtoi bench (DC, code 16, schematic blocks, CI run E): 0.879 tt, 0.998 ss_cold, 0.750 ff_hot. RL and Rs are the
  same resistor, so the spread comes from the pair's 2/gm beside Rs (weak inversion, so it
  follows absolute temperature) and the averager switches, not from the resistor corners.
- Effect: it moves the held-code threshold with temperature (56.4 mVppd at ss_cold against
  63.1 at ff_hot, threshold bench), within the held-code rows; the plan's share for Rs_eff
  (4 %) is exceeded. The row vtoi_gain holds the gain in its designed range (0.7 to 1.05),
  and the planted fault with half the degeneration squares gives 1.36, 1.61 and 1.10 (tt,
  ss_cold, ff_hot).

## SD after a release at ss_cold (okl_vtoi, okl_comp)
- Seen: release bench on the design of commit 859ca47 (trimmed code 13): at ss_cold SD rose
  136 to 145 ns after each release that followed a 200 mVppd burst and stayed high for 25, 42
  and 36 ns (0.5, 2 and 10 us of power-down); tt and ff_hot stayed low. The function and quiet
  benches release PD from power-down at the operating point, where the comparator's internal
  nodes start near VDD and drift more slowly; in a scratch deck of that release at ss_cold its
  output reached 0.65 V, short of switching the SD driver.
- Cause: the comparator's preset let go at the PD edge, while the averagers were held at VSS
  for another 100 to 125 ns. Equal inputs lie on the assert side of its upper trip (the
  AVGN-side device is 5 % wider), so it drifted towards assert during the hold. The kick then put
  AVGN only 12 mV above AVGP, below the settled 19 mV, and the comparator, slow at small
  overdrive, took about 30 ns to come back, while its output crossed the SD driver's
  threshold. After a burst the comparator's internal nodes start the release nearer their
  operating point (p at 0.54 V against 1.58 V after a long power-down), so the drift went
  further. A dip of V(AVGN) - V(AVGP) to -13 to -22 mV within 1 ns of the release (scratch
  decks) was the V-to-I drains, floated to VDD behind their power-down switches, discharging
  into the held averagers; the comparator is off then.
- Fix: the comparator's preset comes from okl_vtoi (PRESET, the kick inverted) and lets go
  once the kick is half-way up. The drain switches are gone, since both averagers are held at
  VSS in power-down and the drains no longer float. The kick capacitors differ by 2 % of the
  node (AVGN's 12.8 x 13.8 um against 12.8 x 12.8 um), so AVGN lands about 30 mV above AVGP,
  above its no-signal level at any trimmed code, and AVGN's averager capacitor is cut to 15.1
  um square so that both nodes carry 1.47 pF (AC at tt) and settle alike. V(AVGN) - V(AVGP)
  now settles from above at every release (release rows, CI run I on 48f3ea8). A first sizing
  at about 55 mV cost 80 ns of wake at ss_cold (100 Mb/s, 200 mVppd: 236 against 157 ns,
  scratch decks), so the kick difference was cut.
- Cost: the comparator now starts the wake from its preset, not from the balance point it used
  to drift to. The wake at 100 Mb/s and 200 mVppd (PD released as the burst starts, trimmed
  code) takes 215 ns at ss_cold, 161 ns at tt and 154 ns at ff_hot (release bench,
  wake_100m_ns, CI run I), against 157 and 156 ns at ss_cold and tt before the repair (a
  scratch deck of the same stimulus on the design of commit 859ca47, not kept). The
  static comparator that followed adds more ('Hysteresis mostly comparator delay').

## Hysteresis mostly comparator delay (okl_comp)
- Seen: static bench (held code, ramp at 2 mVppd/us, design of commit c8fa0e7): hysteresis
  1.40 dB tt, 1.11 dB ss_cold, 1.45 dB ff_hot; over 20 seeds 0.68 to 2.14 dB, 12 of them below
  1.5 dB; halving that ramp moved the assert by -1.54 % and the deassert by +1.76 %
  (static_halved, tt). On a 0.2 mV/us triangle the comparator alone showed a window of 1.9 mV
  at tt (scratch decks of okl_comp and okl_bias).
- Cause: the cross-coupled loads (ratio 1.045, W=8 L=2) work near a threshold of 1 V, so the
  off side of the latch rests about 1 V from the on side (0.60 against 1.65 V at tt) and must
  slide that far, driven only by the first stage's small imbalance, before the latch turns.
  Most of the window read on the threshold ramp was that delay.
- Fix: the pair's sources carry 3.5 kohm each (about the pair's 1/gm); the first stage's diode
  loads are copied at twice the current and offset currents from VBP take about 0.8 of the
  copies, so the latch keeps about 3 uA; the cross-coupled loads are W=32 L=0.5 at a ratio of
  1.35, with short-channel clamps that hold the off side about 0.5 V from the on side; the
  AVGN-side input device is 2.5 % wider (was 5 %). On a 0.2 mV/us triangle the window is 4.0
  mV at tt, 3.7 mV at -40 C and 4.0 mV at 85 C (common mode 0.3 V, scratch decks), and its
  size follows the latch current times the source resistance rather than the pair's n UT.
- Attempts on the way (scratch decks of okl_comp alone, 3.5 mV/us triangle for the delay added
  to each trip, 0.2 mV/us for the static window): ratio 1.2 with the loads unchanged gave 5.5
  mV static but 2.2 mV of delay a trip; copies at twice the current, 1.65 mV; the clamps, 1.26
  mV; loads at L=0.5, 0.8 to 1.3 mV. Loads of 4 um^2 were the fastest but gave an offset sigma
  of 1.7 mV and windows from 1.7 to 6.2 mV over 16 seeds, so the loads are 16 um^2. Offset
  currents at L=2 lost the window's temperature tracking (2.9 mV at -40 C, 4.9 mV at 85 C); at
  L=3 they tracked but loaded VBP with 540 um^2 of gate, and VBP settled in 29 ns instead of
  12. In scratch decks of the macro at code 13 and tt, the wake with a 200 mVppd burst at 100
  Mb/s took 244 ns with those, 237 ns with the offset currents at L=2.5, 233 ns with the
  preset below, and 212 ns with the diode loads at W=6 L=6 instead of W=8 L=8: the first
  stage's start-up after the release is most of it. A preset that pulled q to VDD left the
  latch far from its operating point; the preset now pulls 5 uA from p through a VBN copy,
  which keeps the latch at its deasserted operating point.
- The static ramp had to become slower: at 2 mVppd/us the new comparator still moved
  -1.02/+1.28 % on halving (static_halved, tt, working tree), at 1 mVppd/us -0.63/+0.80 % (CI
  run J on c241292). In run J the window was sized for about 4.4 mV and the threshold ramp
  read 3.67 dB at tt, over the 2.4-3.6 dB band, so the offset currents were widened to W=75
  (about 4 mV).
- Cost: the comparator draws 55 uA at tt instead of 37 (supply 774 against 756 uA, CI runs K
  on 9586e28 and I). The wake with a 200 mVppd burst at 100 Mb/s takes 226 ns at tt, 254 ns at
  ss_cold and 219 ns at ff_hot, against 161, 215 and 154 ns (release bench, runs K and I). On
  the threshold ramp the comparator still adds 3 to 4 mVppd to the assert and takes about 4
  mVppd from the deassert: its static window is 0.42 to 0.60 of the one on a 5 mV/us triangle
  (comp bench, 20 seeds, run K), against the plan's 0.85, and halving the threshold ramp moves
  the assert by -3.2 % and the deassert by +4.7 % at tt (make ramp-halving, design of
  9586e28). CI's spec check took 2141 s in run K against 1504 s in run I, most of the
  difference being the static bench's 23 runs.

## Static hysteresis short cold and at low supply (okl_comp, held bench)
- Seen: read from levels held 10 us (held bench on the design of fa79785), the hysteresis was
  1.30 dB at ss_cold (49.54 and 42.67 mVppd, code 11), 1.34 dB at tt at -40 C and 1.62 V and
  1.46 dB at ss at 85 C and 1.62 V, against 1.73 dB at tt and 1.71 dB at ff_hot. The static
  bench had read 1.86 dB at ss_cold (run K) because its slow rising leg started at 51.0 mVppd,
  above the ss_cold assert, so SD's rise there was the comparator's answer to the fast leg's
  step. It also ran at the three corners only.
- Cause: the static window at the averagers is narrowest cold and at low supply. In scratch
  decks of the macro less okl_input, with a DC input at 0.025 mV/us, it was 2.99 mV at ss_cold
  and 2.95 mV at tt at -40 C and 1.62 V, against 3.69 mV at tt. The window is the latch current
  (1.7 to 2 uA, the copies less the offset currents) times the pair's input resistance, and
  that difference of two larger currents moves with temperature and supply, while the level it
  is compared with (IDAC x RL at the held code) hardly moves.
- Fix: the cross-coupled loads' ratio is 1.5 instead of 1.35, which widens the window by about
  a third everywhere. Held bench, run L (8a8a721): 1.87 dB at ss_cold, 2.05 dB at tt at -40 C
  and 1.62 V, 2.19 dB at ss at 85 C and 1.62 V, 2.58 dB at tt, 2.57 dB at tt at 85 C and
  1.98 V, 2.79 dB at ff_hot and 3.05 dB at ff at -40 C and 1.98 V.
- Attempts on the way (scratch decks, DC input): copies at three times the current with the
  offset currents scaled to keep the latch current, offset-current lengths from 2 to 3.5,
  source resistors of 4.6 to 7 kohm and loads of 12 um^2. A longer offset current mends the
  cold window and loses it at ss at 85 C, and a larger source resistor needs copies at four
  times the current (about 36 uA more) to keep the speed. The best of them (copies at three
  times, 4.6 kohm, offset currents W=123 L=2.65, loads W=24) kept the threshold ramp's
  hysteresis near 3.5 dB at tt for 18 uA more, but its window at ss at 85 C and 1.62 V was
  0.90 of tt's and a 0.25 mVppd/us ramp read 1.68 dB there, so the held figure would lie only
  about 0.15 to 0.2 dB above the limit. It was not run on the macro's benches and is not kept.
- Cost: the comparator's delay on the threshold ramp is unchanged, so the ramp reads the wider
  window as well: 4.28 dB at tt, 3.75 dB at ss_cold and 4.39 dB at ff_hot (threshold bench,
  run L, against 3.44, 3.11 and 3.23 in run K), above the project's 2.4 to 3.6 dB band, and
  3.59 to 5.64 dB over the 20 seeds, above its 4.5 dB (signoff/pending). The held-code assert
  on that ramp is 61.0, 56.0 and 65.2 mVppd (was 58.8, 54.4 and 65.5), and the wake with a
  200 mVppd burst at 100 Mb/s 228, 257 and 220 ns (was 226, 254 and 219). CI's spec check
  took 4365 s in run M (7b5f50b) against 2141 s in run K, with the held bench's seven runs
  added and the static ramp's falling leg lengthened.

## Wake bench counted a glitch (okalinksense/measure.py)
- Seen: CI run D (002ca74) printed wake assert_ns = 162.9 at ss_cold, but its waveform (plotted
  for the datasheet) shows SD high for about 10 ns at 263 ns and low for the rest of the burst.
- Cause: the wake delay took SD's first rise after PD fell.
- Fix: the delay is taken to SD's last rise, and SD must be high at the end of the run, else
  the measurement fails (tests/test_measure.py has both cases).

## Model characterisation (okalinksense/characterise.py, model.py)
- Slow DC sweeps. Seen: a 161-point DC sweep of the extracted core took 310 s, each point
  needing gmin stepping. Fix: a 16 us transient ramp of the input stands in for the sweep
  (12 s).
- Floating nets in the cut circuits. Seen: singular matrix, and the operating point fell back
  to a transient one. Cause: the top's wire loads stayed on nets of the dropped cells. Fix:
  loads on nets that no kept cell touches are dropped with the cell.
- Ringing IDAC reading. Seen: the ammeter current alternated by 800 nA about 131 nA. Cause:
  trapezoidal integration. Fix: gear for that transient, as in the dac bench.
- Model trim two codes high. Seen: with static trips, the largest code asserting on a held
  60 mVppd was 19 at tt against the transistor trim's 17. Cause: the trim reads SD 500 ns
  after the step, and the comparator is slow at small overdrive. Fix: sd_asserts integrates a
  saddle-node comparator, dx/dt = beta (Vd - trip) + x^2, whose rate comes from the fitted
  ramp delay; it gives 17.
- Run E (2dfd0df): the model's assert at the held code is within 1.07 % (tt), 0.42 %
  (ss_cold) and 0.68 % (ff_hot) of the transistors', and its deassert within 2.1 %.

## Methods of the benches and the trim
These paragraphs hold the reasoning that used to open the benches and modules.

### Function bench
The macro runs at code 16, since the bench checks function and not the threshold. PD is
released at 100 ns, and SD must stay below a tenth of the supply in power-down and in the
500 ns of silence that follow, or no figure is printed. Each delay is measured from the start
of its window with SD read at half the supply, and response_ns is the largest.

| from | input | figure |
|---|---|---|
| 600 ns | 200 mVppd 1010 at 1.25 Gb/s | assert_200_ns |
| 1600 ns | zero differential | deassert_silence_ns |
| 2600 ns | 400 mVppd 1010 at 1.25 Gb/s | assert_400_ns |
| 3600.4 ns | held level, INP high and INN low | deassert_held_ns |

The held level starts in the middle of a high bit, because 3600 ns is a period boundary, and
it decays through the coupling network. A delay outside 0 to 1000 ns means that its measure
missed the edge, and then nothing is printed.

### Supply bench
The power-down current is the mean of a transient with PD high, not an operating point,
because a failed operating point is silently replaced by a transient one. active_ua is the
larger of the means with no signal and with 400 mVppd at 1.25 Gb/s, and the 10 uA reference
has its own source. A second copy of the leaf blocks, with an ammeter in each block's VDD,
gives each block's share. share_gap_ua, the idle shares less the macro's idle current, must be
near zero, which shows that the copy is wired as the top file (kept equal by hand).

### Stability bench
The loop gain is read by double injection (Middlebrook) on probed copies of okl_max and
okl_min, with a series voltage probe and a shunt current probe between the sensing side of OUT
(follower sources and p-wells) and its driving side (pull-ups, sinks, clamps, load). With
Tv = -v(OUT)/v(os) and Ti = i/(1 - i), T = (Tv Ti - 1)/(Tv + Ti + 2), and the phase margin is
interpolated where |T| crosses 1. A case is printed only when the real part of T at low
frequency is above 1 and |T| crosses unity, at the tie and with the inputs 60 mV apart.
Extracted devices are renumbered, so the loops cannot be broken in the extracted netlist. The
copies carry each net's total extracted capacitance lumped to VSS instead. They are written to
benches/stability_cells.spice by tools/stability_cells.py (`make stability-cells`) from the
cells and `signoff extract signoff/okl_core.toml`, and tests/test_stability_cells.py fails
when the committed copies differ from design/max.spice and design/min.spice. Of OUT's total,
7 fF a follower is put on the sensing side as the isolated p-well's share (an estimate, not
read from the extraction). With every internal net lumped (the hand-typed deck had left out
the current-source and reference nodes), the phase margins are 64.1, 66.3 and 66.1 deg for
the max circuit and 70.2, 62.0 and 77.9 deg for the min circuit at tt, ss_cold and ff_hot
(stability bench on the generated copies, CI run E).

### Core bench
The inputs sit at VDD/4 through 50 ohm, the source impedance that okl_input presents at speed,
and swap by 30 mV at 2 ns and 4 ns. The hand-over runs from the ideal max or min reaching 90 %
of its new value to the output's first return to 90 %. An output whose final value is at or
below its tie level never settled, so no hand-over is printed. The rectification chain
(okl_input, okl_core, okl_vtoi) takes 1010 at 1.25 Gb/s and at 100 Mb/s at 200 and 60 mVppd,
and each ratio takes the means less the chain's zero-input offset. Each mean is cleared before
its measure and printed only when measured, since a failed measure in ngspice keeps its old
value (the 60 mVppd means used to reuse the 200 mVppd vectors).

### Comparator and DAC benches
The comparator bench replaces the averagers by 33.4 kohm and 0.9 pF, gives the comparator its
own supply, presets AVGN above AVGP, releases, steps, then sweeps a 5 mV/us triangle for the
trip points. The DAC bench reads the codes awake at DC, then releases PD at 200 ns. Settling
is the last time the current is more than 2 % from its final value, and a code still off at
the end reads 1000 ns. Gear integration is used because the trapezoidal rule rings in the
source's current.

### Static benches
The held bench trims the part and reads the held code's static thresholds from levels held
10 us, each level a run of its own. A run of the threshold ramp gives the first guesses (its
assert less 4.8 mVppd and its deassert plus 4.7 mVppd, about the delay that the comparator adds
on that ramp). An assert run applies the level from 300 ns. A deassert run first applies 1.4
times the lowest asserting level for 1.5 us, where SD must be high, and then steps to the
level with the pattern running on. A level counts when SD has changed by the end of the hold,
and the run stops once SD is past 90 % (or below 10 %) of the supply. The search steps out from
the guess by 0.5, 1 and 2 mVppd until one level changes SD and another does not, then halves
the bracket down to 0.25 mVppd, in at most 12 runs a threshold. Each threshold is the bracket's
midpoint, and hysteresis_least_db and hysteresis_most_db take the bracket's ends. Its rows read
it at the three corners and, through `at`, at tt at -40 C and 1.62 V and at 85 C and 1.98 V, at
ss at 85 C and 1.62 V and at ff at -40 C and 1.98 V, each with the code trimmed at 27 C and
1.8 V on that process and its passives.

The static bench reads the held code's thresholds on a ramp at a tenth of the threshold
bench's rate (1 mVppd/us at 60 mVppd), slow from 0.8 to 1.05 of the expected threshold going
up and from 0.8 to 0.45 going down. It serves the rows over the 20 seeds at tt, where a held
search for every seed would take about 15 minutes a seed. static_halved reads the same ramp and
one at half its rate in one session and prints the shift of each threshold. The comp bench's
static trips come from a triangle at 0.25 mV/us after its other runs, and static_fraction is
that window over the one on its 5 mV/us triangle.

### Release bench
The part is trimmed, then one transient runs: PD falls at 100 ns from power-down at the
operating point and 1 us of no signal follows; then, three times, a 200 mVppd 1010 burst at
100 Mb/s for 1 us (SD must be high at its end), PD high for 0.5, 2 and then 10 us, and a
release followed by 1 us of no signal. For each release SD's largest value is read over the
1 us, and V(AVGN) - V(AVGP) from the comparator's release (PRESET falling through half the
supply) to the end of the 1 us. trip_mv is V(AVGN) - V(AVGP) when SD rises on the threshold
bench's slow rising ramp at the same code, so it includes the comparator's delay on that ramp.
The cycles' PD pulses come from a PWL source in series with the common PD source, at 0 V while
another program runs. wake_100m_ns is the wake bench's measure with a 100 Mb/s burst.

### Headroom bench
The inputs sit 100 mV either side of VDD/4, and only the winning cells' devices are read,
because the losing followers are off by design.

### Measurements, stimulus and ngspice sessions
Every measurement returns a finite number or raises MeasureError, so a missing vector, a NaN
or a crossing that did not happen never becomes a figure. A ramp threshold is read only inside
the ramp's slow windows, at least the settling time after a window starts. A 1010 pattern of
A mVppd swings each pin by A/4, and 80 ps from 20 to 80 % is 133 ps from 0 to 100 %. A session
reads its deck once, so every analysis in it sees one mismatch draw, and alterparam with reset
keeps the draw. reset also returns the circuit to the deck's .temp, so the temperature is set
with `option temp` after the last reset. Results come only from raw files written in the run,
and any error line raises SimulationError. A transient ends before its stop time only when it
was given stop conditions (ngspice's stop command) and they all held, and the conditions are
deleted after the run. tools/walltimes.py prints the second-to-last line
of its docstring as its usage, so that line must stay.

### Trim
Each step is a PD pulse, a check that SD stays low after the release with no signal, then
60 mVppd 1010 at 100 Mb/s with SD read at least 400 ns later. The bits are set MSB first, each
kept when SD asserts, and a bracket runs both sides again (SD asserts at c and not at c + 1).
Without the PD pulse, a comparator that asserted once stays asserted at codes up to the
hysteresis higher, and the search lands too high (tests/test_trim.py: 3 dB lands on code 31).
`python3 -m okalinksense.trim` lives in okalinksense/tester.py, and trim.py only hands over to
it: run as a script, trim.py would be a second copy of the module, whose TrimError would not
catch the one that the search raises. The command's default core is the schematic, while
sign-off simulates the extracted core, so the two land on different codes (give
`--core build/extracted/okl_core.spice` for the drawn core).
