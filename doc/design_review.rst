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

Taken in: in power-down the V-to-I stage holds AVGN at VDD and AVGP at VSS (its load
resistors are opened, so this costs no current). On release both relax with the averager's
time constant, and with no signal AVGN stays above AVGP all the way to its final value, which
is IDAC times RL higher. The comparator therefore starts every wake firmly deasserted, whatever
its offset within the trim range. Run that shows it: the ``function`` bench's no-signal window
(100-600 ns after release at 100 ns; no figure is printed if SD rises) at the typical corner.
Not yet run: the same window over the 20 mismatch seeds at the trimmed code (stage 2; listed in
signoff/pending).

Seen in the 20-seed ``threshold`` run (``signoff run signoff/okalinksense.toml``, commit
358923f): at mismatch seed 17 the trim's first step (code 16) found SD high in the no-signal
part of the run, and the bench stopped with an error. The saved waveform shows AVGN 1.8 V above
AVGP in power-down, then falling; SD rose at about 299 ns, when V(AVGN) - V(AVGP) was still
+12 mV, and stayed high with the difference settling near -7 mV. This is not the wake pulse of
this case (the held rails did their part): the seed's offset lies beyond the threshold of code
16, so SD is high in steady state with no signal. It is counted among the six seeds out of the
DAC's reach under trimmed_threshold in signoff/pending.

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
