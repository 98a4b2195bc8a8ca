"""okalinksense: measurements, the production trim and the command benches.

measure   pure functions on waveform arrays and ngspice text (crossings, thresholds,
          delays, raw files, printed figures)
trim      the trim search (architecture plan, section Trim), independent of ngspice
stimulus  PWL waveforms for the input pattern and the control pins
ngspice   one ngspice session through its shared library (one mismatch draw a session)
bench     the command benches threshold, rate and wake: python3 -m okalinksense.bench NAME
"""


class MeasureError(Exception):
    """A measurement could not be made from what the simulation gave."""
