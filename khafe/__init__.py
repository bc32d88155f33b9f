# ---------------------------------------------------------------
# __init__.py    Khafe measurement package
# ---------------------------------------------------------------
from khafe import compare, energy, eye, prbs, spice, waves

__all__ = ["compare", "energy", "eye", "prbs", "spice", "waves"]
