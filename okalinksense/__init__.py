class MeasureError(Exception):
    """A measurement could not be made from what the simulation gave."""
