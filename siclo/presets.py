import numpy as np


class CalibrationError(Exception):
    pass


class UnmeasuredCode(CalibrationError):
    """The calibration walk reached a code whose drift the measured codes can't give."""

    def __init__(self, code, message):
        super().__init__(message)
        self.code = code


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


def drift_from_codes(settled, zero):
    """drift(code) for calibrated_code from the settled errors at a run of neighbouring codes. The
    settled error rises with the code, so a code outside the run takes the reading of the nearer
    end when that end already lies on the code's side of the zero. Any other code can't be judged."""
    codes = sorted(settled)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)):
        raise CalibrationError(f"the trim codes {codes} are not a run of neighbours")
    values = np.array([settled[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise CalibrationError(f"the settled errors {np.round(values * 1e12, 1)} ps do not rise with the code")

    def drift(code):
        if code in settled:
            return bool(settled[code] > zero)
        if code < codes[0] and settled[codes[0]] <= zero:
            return False
        if code > codes[-1] and settled[codes[-1]] > zero:
            return True
        raise UnmeasuredCode(code, f"code {code} lies outside the measured codes {codes[0]} to {codes[-1]} "
                                   "on the side where the zero is not bracketed")
    return drift


def codes_to_reach(measured, code):
    """The codes that extend a run of neighbours to take in code."""
    if code < min(measured):
        return list(range(code, min(measured)))
    return list(range(max(measured) + 1, code + 1))


def codes_around(predicted, lowest=0, highest=15, reach=1):
    """The measured codes for a predicted crossing: the nearest code and reach either side."""
    if not np.isfinite(predicted):
        raise CalibrationError(f"the predicted code {predicted} is not finite")
    nearest = min(max(int(round(predicted)), lowest), highest)
    return list(range(max(nearest - reach, lowest), min(nearest + reach, highest) + 1))
