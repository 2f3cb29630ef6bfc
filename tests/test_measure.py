import math

import numpy as np
import pytest

from siclo.measure import (
    MeasurementError,
    crossings,
    frequency,
    lock_error_ps,
    phase_errors,
    power_mw,
    residual_drift_ps,
    settling_cycle,
    spur_dbc,
)

F_REF = 50e6
T_REF = 1 / F_REF
F_OUT = 800e6
T_OUT = 1 / F_OUT
PS = 1e-12


def bessel(order, x, terms=20):
    return sum(
        (-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (x / 2) ** (2 * m + order)
        for m in range(terms)
    )


def clock(phase, periods=40, start=3e-9):
    """Rising edges of an 800 MHz clock whose phase (rad, late positive) follows phase(t)."""
    ideal = start + np.arange(periods * 16) * T_OUT
    edges = ideal
    for _ in range(6):
        edges = ideal + phase(edges) / (2 * np.pi * F_OUT)
    return edges


# CROSSINGS

def trapezoid():
    # 10 ns period, 1 ns rise from 1 ns, 2 ns fall from 5 ns, sampled off the corners
    corners = np.array([0, 1, 2, 5, 7, 10]) * 1e-9
    levels = np.array([0, 0, 1.8, 1.8, 0, 0])
    time = np.arange(0, 40e-9, 0.0937e-9)
    return time, np.interp(time % 10e-9, corners, levels)


def test_trapezoid_rise_and_fall():
    time, value = trapezoid()

    rises = crossings(time, value, 0.45, "rise")
    falls = crossings(time, value, 0.45, "fall")

    assert rises == pytest.approx((1.25 + 10 * np.arange(4)) * 1e-9, rel=0, abs=1e-18)
    assert falls == pytest.approx((6.5 + 10 * np.arange(4)) * 1e-9, rel=0, abs=1e-18)


def test_sine_crossings():
    time = np.linspace(0, 5e-9, 1001)[:-1] + 0.0123e-9
    value = 0.9 + 0.9 * np.sin(2 * np.pi * F_OUT * time)

    rises = crossings(time, value, 0.9, "rise")
    falls = crossings(time, value, 0.9, "fall")

    assert rises == pytest.approx(np.arange(1, 5) * T_OUT, rel=0, abs=0.05 * PS)
    assert falls == pytest.approx((np.arange(4) + 0.5) * T_OUT, rel=0, abs=0.05 * PS)


def test_sample_on_level_counts_once():
    time = np.arange(8) * 1e-9
    value = np.array([0, 0.9, 1.8, 1.8, 0.9, 0.9, 0, 0])

    assert list(crossings(time, value, 0.9, "rise")) == [1e-9]
    assert list(crossings(time, value, 0.9, "fall")) == [5e-9]


def test_bad_edge_name():
    time, value = trapezoid()

    with pytest.raises(MeasurementError, match="'rising'"):
        crossings(time, value, 0.9, "rising")


def test_crossings_length_mismatch():
    with pytest.raises(MeasurementError, match="time has 3 samples and value has 2"):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")


# PHASE ERRORS

def test_feedback_late():
    reference = 1e-9 + np.arange(10) * T_REF
    feedback = reference + 150 * PS

    errors = phase_errors(reference, feedback, T_REF)

    assert errors == pytest.approx(np.full(10, 150 * PS), rel=0, abs=1e-21)


def test_feedback_varying_both_signs():
    reference = 1e-9 + np.arange(12) * T_REF
    wanted = np.array([150, -120, 90, -60, 9000, -9000, 40, -20, 10, -5, 2, 0]) * PS

    errors = phase_errors(reference, reference + wanted, T_REF)

    assert errors == pytest.approx(wanted, rel=0, abs=1e-21)


def test_missing_feedback_edge_names_cycle():
    reference = 1e-9 + np.arange(8) * T_REF
    feedback = np.delete(reference + 150 * PS, 3)

    with pytest.raises(MeasurementError, match="reference cycle 3 "):
        phase_errors(reference, feedback, T_REF)


def test_reference_edge_past_end_of_feedback():
    reference = 1e-9 + np.arange(8) * T_REF

    with pytest.raises(MeasurementError, match="reference cycle 7 "):
        phase_errors(reference, reference[:7] + 150 * PS, T_REF)
    with pytest.raises(MeasurementError, match="reference cycle 0 "):
        phase_errors(reference, reference[1:] - 150 * PS, T_REF)


def test_phase_errors_without_feedback():
    with pytest.raises(MeasurementError, match="no feedback edges"):
        phase_errors([1e-9, 21e-9], [], T_REF)


# LOCK ERROR, DRIFT, SETTLING

def lock_record(worst):
    errors = np.full(30, 3 * PS)
    errors[2] = 500 * PS  # outside the last 20 cycles
    errors[14] = -20 * PS
    errors[25] = 12 * PS
    errors[worst[0]] = worst[1]
    return errors


@pytest.mark.parametrize("worst", [(14, -45 * PS), (25, 45 * PS)])
def test_lock_error_takes_worst_of_last_20(worst):
    assert lock_error_ps(lock_record(worst)) == pytest.approx(45, abs=1e-9)


def test_lock_error_short_record():
    with pytest.raises(MeasurementError, match="last 20 cycles, the record has 19"):
        lock_error_ps(np.zeros(19))


@pytest.mark.parametrize("slope", [2.5, -1.5])
def test_residual_drift(slope):
    cycles = np.arange(40)
    errors = np.where(cycles < 24, 80 - 6 * cycles, 10 + slope * (cycles - 24)) * PS

    assert residual_drift_ps(errors) == pytest.approx(slope, abs=1e-9)


def test_residual_drift_short_record():
    with pytest.raises(MeasurementError, match="last 16 cycles, the record has 15"):
        residual_drift_ps(np.zeros(15))


def test_settling_cycle():
    errors = 150 * PS * (-0.7) ** np.arange(30)
    errors[12] = -5 * PS  # at the tolerance, so settled
    assert settling_cycle(errors, 5 * PS) == 10

    errors[12] = 5.5 * PS
    assert settling_cycle(errors, 5 * PS) == 13


def test_settling_from_start():
    assert settling_cycle(np.full(5, 1 * PS), 5 * PS) == 0


def test_unsettled_record():
    errors = 150 * PS * 0.9 ** np.arange(20)

    with pytest.raises(MeasurementError, match="not settled"):
        settling_cycle(errors, 5 * PS)


# SPUR

@pytest.mark.parametrize("drift", [39 * PS, -39 * PS])
def test_spur_of_sawtooth_drift(drift):
    def sawtooth(time):
        return 2 * np.pi * F_OUT * drift * (np.round((time - 3e-9) / T_OUT) % 16) / 16

    assert spur_dbc(clock(sawtooth), F_REF) == pytest.approx(-30.1, abs=0.3)


def test_spur_of_sinusoidal_modulation():
    edges = clock(lambda time: 0.0632 * np.sin(2 * np.pi * F_REF * time + 0.4))

    assert spur_dbc(edges, F_REF) == pytest.approx(-30.0, abs=0.1)


@pytest.mark.parametrize("output_frequency", [790e6, 801e6, 812e6])
def test_spur_of_frequency_offset(output_frequency):
    edges = 2e-9 + np.arange(700) / output_frequency

    assert spur_dbc(edges, F_REF) < -80


@pytest.mark.parametrize("angle", [0, np.pi])
def test_spur_takes_larger_sideband(angle):
    # A second harmonic of the phase makes the sidebands unequal, and the angle decides which is larger.
    first, second = 0.1, 0.4
    edges = clock(
        lambda time: first * np.sin(2 * np.pi * F_REF * time)
        + second * np.sin(4 * np.pi * F_REF * time + angle)
    )
    larger = bessel(1, first) * (bessel(0, second) + bessel(1, second))
    smaller = bessel(1, first) * (bessel(0, second) - bessel(1, second))
    assert 20 * math.log10(larger / smaller) > 3

    # The edges sample the phase unevenly, which moves each sideband by up to 0.15 dB here.
    assert spur_dbc(edges, F_REF) == pytest.approx(20 * math.log10(larger), abs=0.2)


def test_spur_uses_last_cycles():
    def early_modulation(time):
        return np.where(time < 400e-9, 0.3 * np.sin(2 * np.pi * F_REF * time), 0)

    assert spur_dbc(clock(early_modulation), F_REF) < -80
    assert spur_dbc(clock(early_modulation), F_REF, cycles=30) > -30


def test_spur_too_few_edges():
    edges = np.arange(100) / 150e6

    with pytest.raises(MeasurementError, match="48 edges in 16 reference periods, at least 64 needed"):
        spur_dbc(edges, F_REF)


def test_spur_record_too_short():
    with pytest.raises(MeasurementError, match="the window needs 16"):
        spur_dbc(clock(lambda time: 0 * time, periods=10), F_REF)


# POWER AND FREQUENCY

def test_power_of_constant_current():
    time = np.linspace(0, 1e-6, 101)

    assert power_mw(time, np.full(101, -2e-3), 1.8, 0.2e-6, 0.8e-6) == pytest.approx(3.6, rel=1e-12)
    assert power_mw(time, np.full(101, 2e-3), 1.8, 0.2e-6, 0.8e-6) == pytest.approx(-3.6, rel=1e-12)


def test_power_of_ramp_on_uneven_steps():
    time = np.sort(np.concatenate(([0, 2e-6], np.random.default_rng(7).uniform(0, 2e-6, 300))))
    current = -(1e-3 + 1e-3 * time / 1e-6)

    # mean of the ramp over 0.3 to 1.1 us is 1.7 mA
    assert power_mw(time, current, 1.8, 0.3e-6, 1.1e-6) == pytest.approx(3.06, rel=1e-9)


def test_power_window_outside_record():
    time = np.linspace(0, 1e-6, 11)

    with pytest.raises(MeasurementError, match="not inside the record"):
        power_mw(time, np.zeros(11), 1.8, 0.5e-6, 1.2e-6)
    with pytest.raises(MeasurementError, match="is empty"):
        power_mw(time, np.zeros(11), 1.8, 0.5e-6, 0.5e-6)


def test_frequency():
    jitter = np.tile([5, -5], 50) * PS

    assert frequency(2e-9 + np.arange(100) * T_OUT) == pytest.approx(F_OUT, rel=1e-12)
    assert frequency(2e-9 + np.arange(100) * T_OUT + jitter) == pytest.approx(F_OUT, rel=1e-4)


def test_frequency_needs_three_edges():
    with pytest.raises(MeasurementError, match="at least 3 edges, got 2"):
        frequency([1e-9, 2e-9])


def test_frequency_edges_out_of_order():
    with pytest.raises(MeasurementError, match="do not increase at index 2"):
        frequency([1e-9, 2e-9, 1.5e-9, 3e-9])
