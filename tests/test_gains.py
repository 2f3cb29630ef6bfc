import numpy as np
import pytest

from siclo import core, preset_runs
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError

STEP = 10e-12


def ring_wave(frequency, vp, stop=core.GAIN_STOP, phase=0.3):
    """A whole-core gain run with the ring at frequency from the start and vp constant."""
    time = np.arange(0.0, stop, STEP)
    swing = 0.6 * np.sin(2 * np.pi * frequency * time + phase)
    return {"time": time, "v(xcore.p1)": 0.9 + swing, "v(xcore.n1)": 0.9 - swing,
            "v(xcore.vp)": np.full(time.size, vp)}


# WHOLE-CORE GAIN ON VP

def test_core_gain_known_answer():
    gain, frequency = core.gain_from_runs([ring_wave(801.3e6, 1.075), ring_wave(822.3e6, 1.125)])
    assert gain == pytest.approx(420e6, rel=2e-3)
    assert frequency == pytest.approx(801.3e6, rel=1e-4)

    # Twice the change of frequency for the same move of vp reads twice the gain
    doubled, _ = core.gain_from_runs([ring_wave(801.3e6, 1.075), ring_wave(843.3e6, 1.125)])
    assert doubled / gain == pytest.approx(2.0, rel=3e-3)


def test_core_gain_reads_after_the_settling_time():
    # A ring 5 % slow before the settling time must not enter the reading
    def settling(frequency, vp):
        wave = ring_wave(frequency, vp)
        early = wave["time"] < core.GAIN_SETTLE - 1e-9
        slow = ring_wave(0.95 * frequency, vp)
        for node in ("v(xcore.p1)", "v(xcore.n1)"):
            wave[node][early] = slow[node][early]
        return wave

    gain, _ = core.gain_from_runs([settling(801.3e6, 1.075), settling(822.3e6, 1.125)])
    assert gain == pytest.approx(420e6, rel=2e-3)


def test_core_gain_fails_on_a_wrong_sign_or_swapped_runs():
    with pytest.raises(CalibrationError, match="does not speed up"):
        core.gain_from_runs([ring_wave(822.3e6, 1.075), ring_wave(801.3e6, 1.125)])
    with pytest.raises(CalibrationError, match="moved vp by -50.0 mV"):
        core.gain_from_runs([ring_wave(822.3e6, 1.125), ring_wave(801.3e6, 1.075)])


def test_core_gain_fails_on_missing_or_garbled_input():
    good = ring_wave(801.3e6, 1.075)
    with pytest.raises(CalibrationError, match="not two"):
        core.gain_from_runs([good])
    without_vp = {key: value for key, value in ring_wave(822.3e6, 1.125).items() if key != "v(xcore.vp)"}
    with pytest.raises(CalibrationError, match="no v\\(xcore.vp\\)"):
        core.gain_from_runs([good, without_vp])
    without_ring = {key: value for key, value in good.items() if key != "v(xcore.n1)"}
    with pytest.raises(CalibrationError, match="v\\(xcore.n1\\)"):
        core.gain_from_runs([without_ring, good])
    garbled = ring_wave(822.3e6, 1.125)
    garbled["v(xcore.p1)"][500] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        core.gain_from_runs([good, garbled])
    stopped = ring_wave(822.3e6, 1.125)
    stopped["v(xcore.p1)"][:] = 0.9
    stopped["v(xcore.n1)"][:] = 0.9
    with pytest.raises(MeasurementError, match="at least 3 edges"):
        core.gain_from_runs([good, stopped])
    short = ring_wave(822.3e6, 1.125, stop=core.GAIN_SETTLE)
    with pytest.raises((CalibrationError, MeasurementError)):
        core.gain_from_runs([good, short])


# WINDOW ENDS ON THE OSCILLATOR DECK

def end_runs(kv_vi=(480e6, 370e6), kv_vp=(500e6, 380e6), moved=0.05):
    low, high = 700e6, 905e6
    step = preset_runs.GAIN_STEP
    found = [low, low + kv_vi[0] * step, low + kv_vp[0] * moved,
             high - kv_vi[1] * step, high, high + kv_vp[1] * moved]
    vp = [1.07, 1.07, 1.07 + moved, 1.07, 1.07, 1.07 + moved]
    return found, vp


def test_end_points_follow_the_window():
    points = preset_runs.end_points(0.25)
    assert [offset for offset, _ in points] == pytest.approx([-0.25, -0.2, -0.25, 0.2, 0.25, 0.25])
    assert [current > 0 for _, current in points] == [False, False, True, False, False, True]


def test_end_gains_known_answer():
    kv_vi, kv_vp = preset_runs.end_gains(*end_runs())
    assert kv_vi == pytest.approx((480e6, 370e6), rel=1e-9)
    assert kv_vp == pytest.approx((500e6, 380e6), rel=1e-9)

    # Unequal ends in both orders stay at their own end
    kv_vi, kv_vp = preset_runs.end_gains(*end_runs((370e6, 480e6), (380e6, 500e6)))
    assert kv_vi == pytest.approx((370e6, 480e6), rel=1e-9)
    assert kv_vp == pytest.approx((380e6, 500e6), rel=1e-9)

    # vp moved half as far for the same change of frequency reads twice the gain
    found, vp = end_runs(moved=0.05)
    vp[2], vp[5] = 1.07 + 0.025, 1.07 + 0.025
    assert preset_runs.end_gains(found, vp)[1] == pytest.approx((1000e6, 760e6), rel=1e-9)


def test_end_gains_fail_on_a_wrong_sign_or_garbled_input():
    found, vp = end_runs()
    found[0], found[1] = found[1], found[0]
    with pytest.raises(CalibrationError, match="does not speed up with vi"):
        preset_runs.end_gains(found, vp)
    found, vp = end_runs()
    found[5] = found[4] - 10e6
    with pytest.raises(CalibrationError, match="does not speed up with vp"):
        preset_runs.end_gains(found, vp)
    found, vp = end_runs()
    with pytest.raises(CalibrationError, match="six"):
        preset_runs.end_gains(found[:5], vp[:5])
    found[3] = np.nan
    with pytest.raises(CalibrationError, match="finite"):
        preset_runs.end_gains(found, vp)


def test_model_parameters_keep_each_window_end():
    from siclo import comparison

    loop = {"i_int": 6.3e-6, "boost": 3.9, "i_prop": 20.4e-6, "prop_cut": 0.26, "r_p": 19.1e3, "c_p": 0.6e-12,
           "c_i": 9.9e-12}
    parameters = comparison.model_parameters(3, {3: 800e6}, 1.0, (477e6, 374e6), (497e6, 378e6), 1.08, 0.0, loop)
    assert parameters.kv_vi == (477e6, 374e6) and parameters.kv_vp == (497e6, 378e6)
    with pytest.raises(CalibrationError, match="each window end"):
        comparison.model_parameters(3, {3: 800e6}, 1.0, 428e6, (497e6, 378e6), 1.08, 0.0, loop)
    with pytest.raises(CalibrationError, match="each window end"):
        comparison.model_parameters(3, {3: 800e6}, 1.0, (477e6, 374e6), (497e6, 378e6, 420e6), 1.08, 0.0, loop)


def test_core_scaled_keeps_the_ends_apart():
    assert preset_runs.core_scaled((500e6, 380e6), 630e6, 420e6) == pytest.approx((750e6, 570e6), rel=1e-12)
    assert preset_runs.core_scaled((380e6, 500e6), 210e6, 420e6) == pytest.approx((190e6, 250e6), rel=1e-12)
    with pytest.raises(CalibrationError):
        preset_runs.core_scaled((500e6, 380e6), -420e6, 420e6)
    with pytest.raises(CalibrationError):
        preset_runs.core_scaled((500e6,), 420e6, 420e6)
    with pytest.raises(CalibrationError):
        preset_runs.core_scaled((500e6, np.nan), 420e6, 420e6)
