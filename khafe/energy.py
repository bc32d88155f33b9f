# ---------------------------------------------------------------
# energy.py    Supply energy per bit from a current wave
# ---------------------------------------------------------------
import numpy as np

from khafe.waves import checked_wave


def energy_per_bit(t, current, vdd, t_start, t_stop, bit_rate):
    """vdd * mean(current over [t_start, t_stop]) / bit_rate, in joules per bit.

    Positive current is drawn from the supply (negate ngspice's i(vsource) first).
    """
    t, current = checked_wave(t, current)
    for name, value in (("vdd", vdd), ("bit_rate", bit_rate)):
        if not value > 0:
            raise ValueError(f"{name} must be > 0, got {value}")
    if not t_stop > t_start:
        raise ValueError(f"t_stop {t_stop:g} s must follow t_start {t_start:g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window [{t_start:g}, {t_stop:g}] s outside the wave [{t[0]:g}, {t[-1]:g}] s"
        )

    # window with interpolated end points
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, current)

    # trapezoid rule
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    mean_current = charge / (t_stop - t_start)
    if mean_current < 0:
        raise ValueError(
            f"mean current {mean_current:g} A is negative; "
            "current drawn from the supply must be positive"
        )
    return vdd * mean_current / bit_rate
