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
