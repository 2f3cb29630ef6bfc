import numpy as np


class CalibrationError(Exception):
    pass


def fit_injection(errors):
    """Injection strength and settled phase error from a pump-off injected run.

    With the pumps off each pulse removes the fraction beta of the distance to the
    settled error, e[n+1] = (1 - beta) e[n] + beta e_settled, so a straight line
    through (e[n], e[n+1]) gives both.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4:
        raise CalibrationError(f"need at least 4 cycles to fit injection, got {errors.size}")
    before, after = errors[:-1], errors[1:]
    if np.ptp(before) < 1e-12:
        raise CalibrationError("phase error does not move, so beta can't be fitted")
    slope, intercept = np.polyfit(before, after, 1)
    beta = 1.0 - slope
    if not 0.0 < beta < 1.0:
        raise CalibrationError(f"fitted beta {beta:.3f} is outside 0 to 1")
    return beta, intercept / beta


def calibrated_code(drift, start=8, lowest=0, highest=15):
    """The trim code where the calibration walk stops.

    drift(code) is True when the integral path would raise vi, so the pulse lands
    late and the code must fall. The walk stops at the first code whose drift
    differs from the start's and keeps it.
    """
    first = drift(start)
    step = -1 if first else 1
    code = start
    while lowest < code < highest:
        code += step
        if drift(code) != first:
            return code
    raise CalibrationError(f"drift did not change between code {start} and code {code}")


def equilibrium_vi(vi_target, kv_hz_per_volt, beta, settled_error, f_target, t_reference, pump_zero=0.0):
    """vi at which the injected loop's integral path is at rest.

    The integral path holds the average phase error at the pump's zero, so the ring
    must drift by delta = beta (pump_zero - settled_error) / (1 - beta) a reference
    cycle, which needs f = f_target / (1 + delta / t_reference).
    """
    delta = beta * (pump_zero - settled_error) / (1.0 - beta)
    frequency = f_target / (1.0 + delta / t_reference)
    return vi_target + (frequency - f_target) / kv_hz_per_volt
