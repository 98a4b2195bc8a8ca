Design review cases taken into the design
=========================================

Cases from the second review of the architecture plan (a reading of the plan and the
specification; nothing was simulated in that review). Each case below held for the plan as
written; the entry says what the project does about it and which run shows it.

Case 1: equalised averagers and comparator offset on wake
---------------------------------------------------------

The plan equalised AVGP and AVGN in power-down. With the threshold current off in
power-down, the comparator then wakes at zero differential, which lies inside or above its
upper trip when its offset is negative (a -20 mVppd input-referred offset puts the upper trip
near -11 mVppd-equivalent). Trim can not correct this, because the threshold current needs
tens of nanoseconds through the averager to pull the difference back, while the hysteresis
preset lets go about 20 ns after release. SD could pulse high on a wake with no signal.

Taken in (first cut): in power-down the V-to-I stage held AVGN at VDD and AVGP at VSS, so the
comparator started every wake firmly deasserted, at the cost of five averager time constants of
wake (S5). Taken in (stage 2): both averagers are held at VSS in power-down, and a timer fed
from VBP lets them go once the bias and the core have settled (the core's outputs sit 1.5 V
apart in power-down), after which kick capacitors lift both nodes to about their operating
level with AVGN about 30 mV the higher, above the no-signal difference at a trimmed code. The
comparator stays preset until the kick is half-way up. Runs that show it: the ``release``
bench (rows ``release_quiet``, ``release_dip`` and ``release_margin`` at every corner, after a
release from power-down at the operating point and after bursts followed by 0.5, 2 and 10 us
of power-down) and ``make release-seeds`` over 20 mismatch seeds (doc/outside-runs.md).

Seen in the first cut's 20-seed ``threshold`` run (``signoff run signoff/okalinksense.toml``,
commit 358923f): at mismatch seed 17 the trim's first step (code 16) found SD high in the no-signal
part of the run, and the bench stopped with an error. The saved waveform shows AVGN 1.8 V above
AVGP in power-down, then falling; SD rose at about 299 ns, when V(AVGN) - V(AVGP) was still
+12 mV, and stayed high with the difference settling near -7 mV. This is not the wake pulse of
this case (the held rails did their part): the seed's offset lies beyond the threshold of code
16, so SD is high in steady state with no signal. It was one of the six seeds out of the DAC's
reach; every one of the 20 seeds now trims (run M).

Case 2: rows that require the extracted core
--------------------------------------------

Two binding rows, the held-code threshold at every corner and the 1.25 Gb/s rate at the slow
corner, are stated on the extracted core, but the configuration of kind models simulates
whatever core netlist it is given, and the plan did not say which. A schematic figure could
have closed a row that layout parasitics would open again.

Taken in: ``held_code_threshold`` and ``rate_1g25`` are judged only with the extracted core
placed in the whole macro, at their listed corners. Until the drawn core exists both stay in
signoff/pending whatever their schematic figures, and the ``threshold`` and ``rate`` benches
print, beside their figures, which core netlist they simulated (schematic or extracted).
With the drawn core in place both are judged on it (run M): held_code_threshold is met (56.0 to
65.2 mVppd), and rate_1g25 is unmet at 14.44 dB and stays in signoff/pending.

Review of the first cut on transistors (S1 to S9)
-------------------------------------------------

Run M is the CI run named in the README's results; figures are from the schematic blocks with
the extracted core in the whole macro unless an entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Repair
     - Test or run
     - Status
   * - S1
     - DAC units and their diode at one length (L=4), one instance a unit; the DAC gate line
       stays biased through power-down.
     - ``dac`` bench, rows ``dac_drift`` (within 3 %) and ``dac_settle`` (at most 50 ns);
       ``held_code_threshold`` and ``hysteresis`` at every corner
     - met (run M): drift -0.52 to +0.30 %, settling at most 34.4 ns
   * - S2
     - Shifter drains on their own node, a small min pull-down beside a fixed sink, short
       cascodes; three recorded attempts at the speed target (design notes, 'The rectifier
       too slow at 1.25 Gb/s').
     - ``core`` bench rows ``rect_ratio_60`` and ``handover``; ``rate_1g25``
     - unmet, pending with the best figures
   * - S3
     - M5 and M3 cascoded in both circuits; the shifter's VSD held by its own follower.
     - ``dead_zone_k`` (core bench, and core_dc in the okl_core configuration)
     - unmet (0.87 to 0.89 extracted), pending
   * - S4
     - Comparator pair at 200 um^2 a device, long V-to-I tails, RSS table in the design
       notes.
     - ``trimmed_threshold`` (untrimmed threshold printed per seed), ``comp_offset``
     - met (run M): 20 of 20 seeds at 58.6-61.1 mVppd (54.3-57.3 on the static ramp), codes
       4-24, after the comparator's built-in offset and a 13 % larger DAC step (design notes,
       'One seed out of the trim range with the two-row layout'); comp_offset met, 1.08 mV.
       The untrimmed sigma is 15.5 mVppd against the 8 mVppd aim
   * - S5
     - Both averagers held at VSS in power-down, released by a timer after the bias and the
       core have settled, then kicked to about their operating levels with AVGN about 30 mV
       higher; the comparator preset until the kick is half-way up.
     - ``wake`` at every corner; ``release`` rows; ``make release-seeds`` (outside CI)
     - wake unmet with the extracted core (no assert on the 1.25 Gb/s burst), pending. A
       comparator let go at the PD edge drifted to assert on held, equal averagers and pulsed
       SD after releases at ss_cold; the preset now outlasts the hold (release rows met,
       run M)
   * - S6
     - Hysteresis from the cross-coupled loads (ratio 1.5, L=0.5, with swing clamps) behind a
       degenerated pair, a static window of about 5.5 mV.
     - ``static_hysteresis`` from levels held 10 us at the corners and four crossings of
       supply and temperature; ``hysteresis``, ``hysteresis_band``, ``hysteresis_seeds`` on
       the threshold ramp
     - static 1.87-3.05 dB, met (run M). Read held, the ratio of 1.35 gave 1.30 dB at
       ss_cold; the ratio of 1.5 lifts the ramp figures to 3.75-4.39 dB (seeds 3.59-5.64), so
       hysteresis_band and hysteresis_seeds are pending
   * - S7
     - Middlebrook loop gain, a series voltage probe and a shunt current probe at OUT in
       probed copies of the cells inside the bench, at the tie and with one winner.
     - ``stability_max``, ``stability_min``
     - met on the schematic copies, which carry each net's extracted capacitance lumped to
       VSS, generated by tools/stability_cells.py (run M: 64.1-66.3 and 62.0-77.9 deg); the
       coupling between nets is not
       represented (signoff/pending,
       stability_extracted)
   * - S8
     - V-to-I tails at 10 uA and a wider pair; DAC base current against the core offset.
     - ``headroom``, ``dc_sign_code0`` at every corner
     - headroom unmet in core devices (-458 mV at ff_hot), pending; dc_sign_code0 met
       (0.48 mV at ff_hot, run M); code 0 stays quiet with the static comparator but asserts
       below the plan's 22 mVppd (pending, dac_code0)
   * - S9
     - Matched devices of the two circuits equal in size, with identical cascodes and bias
       chains so that their VSD is equal by construction.
     - ``core_offset_mv`` (core bench and core_dc), at every corner, schematic and extracted
     - met by construction; the offset is printed by both benches

Review of the revised plan (R1 to R5)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Taken in
     - Test or run
     - Status
   * - R1
     - DAC units at L=4 (sigma about 6.5 % a unit over seeds); the DAC line biased through
       power-down, so IDAC is within 2 % about 30 ns after the release, before the preset's
       timer lets the averagers go.
     - ``dac`` bench (``dac_drift``, ``dac_settle``); ``trimmed_threshold``; ``wake``
     - drift (-0.52 to +0.30 %) and settling (at most 34.4 ns) met, every seed trimmed
       (run M); wake as in S5
   * - R2
     - One RSS table with areas and added capacitance (design notes, 'Offset budget'); area
       spent on the comparator and the tails; DAC step raised towards 2.5 mVppd.
     - untrimmed spread per seed (``threshold``); ``comp_offset`` over 20 seeds
     - every seed trimmed, comp_offset met; RSS 16.9 mVppd in the scratch budget and 15.5
       mVppd measured over 20 seeds (run M), against the 8 mVppd aim
   * - R3
     - Hysteresis band 2.4 to 3.6 dB over supply and temperature, DAC drift within 3 %.
     - ``hysteresis_band``, ``dac_drift``, ``held_code_threshold``
     - dac_drift and held_code_threshold met (run M); hysteresis_band unmet at 3.75-4.39 dB,
       pending, traded for the static hysteresis (S6)
   * - R4
     - The core, comp and dac benches print the figures that check S2 to S4, with project
       rows.
     - ``rect_ratio_60``, ``handover``, ``dead_zone_k``, ``comp_offset``, ``dac_drift``
     - rows in place; the core rows unmet, pending
   * - R5
     - The ratio is measured with the bench's 80 ps edges and includes them; the row on the
       extracted core asks at least 0.81.
     - ``rect_ratio_60``
     - unmet, pending
