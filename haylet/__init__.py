# ------------------------------------------------------------------
# __init__.py  Haylet measurement package
# ------------------------------------------------------------------
"""Figures that the ngspice decks can't measure themselves."""
