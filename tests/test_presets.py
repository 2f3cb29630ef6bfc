import numpy as np
import pytest

from siclo import registers
from siclo.presets import CalibrationError, calibrated_code, equilibrium_vi, fit_injection

# INJECTION FIT


def injected_errors(beta, settled, start, cycles=12):
    errors = [start]
    for _ in range(cycles - 1):
        errors.append((1 - beta) * errors[-1] + beta * settled)
    return np.array(errors)


@pytest.mark.parametrize("beta, settled", [(0.3, 40e-12), (0.15, -25e-12), (0.6, 0.0)])
def test_fit_injection_recovers_beta_and_settled_error(beta, settled):
    fitted_beta, fitted_settled = fit_injection(injected_errors(beta, settled, 150e-12))
    assert fitted_beta == pytest.approx(beta, rel=1e-6)
    assert fitted_settled == pytest.approx(settled, abs=1e-16)


def test_fit_injection_from_below_gives_the_same_answer():
    above = fit_injection(injected_errors(0.3, 40e-12, 150e-12))
    below = fit_injection(injected_errors(0.3, 40e-12, -70e-12))
    assert above == pytest.approx(below)


def test_fit_injection_refuses_runaway_and_flat_records():
    runaway = injected_errors(-0.2, 0.0, 10e-12)
    with pytest.raises(CalibrationError, match="outside 0 to 1"):
        fit_injection(runaway)
    with pytest.raises(CalibrationError, match="does not move"):
        fit_injection(np.full(8, 5e-12))
    with pytest.raises(CalibrationError, match="at least 4"):
        fit_injection([1e-12, 2e-12, 3e-12])


# CALIBRATION WALK


def late_above(aligning_code):
    return lambda code: code > aligning_code


@pytest.mark.parametrize("aligning, stop", [(5.3, 5), (11.5, 12), (8.5, 9), (7.5, 7), (0.5, 0), (14.5, 15)])
def test_walk_stops_at_first_code_past_the_zero(aligning, stop):
    assert calibrated_code(late_above(aligning)) == stop


def test_late_pulse_lowers_the_code():
    visited = []

    def drift(code):
        visited.append(code)
        return code > 5.3

    calibrated_code(drift)
    assert visited == [8, 7, 6, 5]


def test_walk_fails_at_either_end():
    with pytest.raises(CalibrationError, match="code 0"):
        calibrated_code(lambda code: True)
    with pytest.raises(CalibrationError, match="code 15"):
        calibrated_code(lambda code: False)


# EQUILIBRIUM


def test_equilibrium_needs_no_shift_when_settled_at_the_pump_zero():
    assert equilibrium_vi(0.95, 400e6, 0.3, 0.0, 800e6, 20e-9) == pytest.approx(0.95)


def test_late_settled_error_needs_a_faster_ring():
    # 30 ps late with beta 0.3: delta = -12.857 ps a cycle, f = 800 MHz / (1 - 6.43e-4)
    vi = equilibrium_vi(0.95, 400e6, 0.3, 30e-12, 800e6, 20e-9)
    frequency = 800e6 / (1 - 0.3 * 30e-12 / 0.7 / 20e-9)
    assert vi == pytest.approx(0.95 + (frequency - 800e6) / 400e6, abs=1e-7)
    assert vi - 0.95 == pytest.approx(1.2866e-3, rel=1e-3)


def test_early_settled_error_needs_a_slower_ring():
    assert equilibrium_vi(0.95, 400e6, 0.3, -30e-12, 800e6, 20e-9) < 0.95 - 1.2e-3


# REGISTERS


def test_pump_reset_codes():
    assert registers.pump_codes() == (3, 3)
    assert registers.pump_codes(0x52) == (2, 5)
