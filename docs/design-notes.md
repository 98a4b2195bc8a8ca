# okalinksense: design notes

Each design failure met on the way, with its cause and fix. Figures name the run that made
them; all are schematic (no block is drawn yet).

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

## Comparator offset about 7 mV sigma (okl_comp, open)
- Seen: five tt_mm seeds of the comparator bench: trip centres +0.7, -1.5, -5.2, -8.3,
  +11.0 mV.
- Cause: the input-referred resistance 1/gm + RD (about 13.5 kohm) multiplies every mirror
  and load mismatch; the stage-2 loads are small (2 um^2).
- Fix (open, stage 2): larger stage-2 loads and mirrors, or less RD.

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
- Cause: not analysed yet. The min cell's M5 now carries about 61 uA instead of about
  45 uA at tt, so the tie current through M4 rose; that is the first suspect.
- Fix: open (stage 2, with the corners); listed in signoff/pending under headroom.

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
