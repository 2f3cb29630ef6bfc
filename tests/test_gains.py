import numpy as np
import pytest

from siclo import core, decks, lag, preset_runs
from siclo.decks import Bench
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



# V-TO-I LAG

LAG_AT = core.LAG_STEP_TIME + core.LAG_RISE / 2
LAG_GRID = 2e-12


def lag_wave(kv, step, tau, delay=0.0, vbp_tau=None, frequency=807.5e6, vp=1.08):
    """A lag run whose ring moves by kv times a step on vp, seen through delay and a pole tau,
    and whose vbp settles by -0.1 V per volt of step with its own pole."""
    time = np.arange(0.0, core.LAG_STOP, LAG_GRID)
    fraction = kv * step / frequency
    cycles = frequency * (time + fraction * lag.lagged_ramp(time, LAG_AT, tau, delay))
    swing = 0.6 * np.sin(2 * np.pi * cycles + 0.3)
    after = time > LAG_AT
    settled = -np.expm1(-np.maximum(time - LAG_AT, 0.0) / (vbp_tau or tau))
    ripple = 0.02 * np.sin(4 * np.pi * cycles)
    return {"time": time, "v(xcore.p1)": 0.9 + swing, "v(xcore.n1)": 0.9 - swing,
            "v(xcore.vp)": vp + step * after, "v(xcore.vbp)": 0.75 + ripple - 0.1 * step * settled}


def lag_runs(kv=280e6, step=core.LAG_STEP, tau=1.2e-9, delay=0.0, vbp_tau=None):
    return [lag_wave(kv, 0.0, tau, delay, vbp_tau), lag_wave(kv, step, tau, delay, vbp_tau)]


def test_lag_known_answer():
    found = core.lag_from_runs(lag_runs(tau=1.2e-9, delay=0.4e-9, vbp_tau=0.9e-9))
    assert found["tau"] == pytest.approx(1.2e-9, rel=0.03)
    assert found["delay"] == pytest.approx(0.4e-9, rel=0.05)
    assert found["lag"] == pytest.approx(1.6e-9, rel=0.01)
    assert found["kv"] == pytest.approx(280e6, rel=0.01)
    assert found["fraction"] == pytest.approx(280e6 * core.LAG_STEP / 807.5e6, rel=0.01)
    assert found["frequency"] == pytest.approx(807.5e6, rel=1e-4)
    assert found["vbp_tau"] == pytest.approx(0.9e-9, rel=0.03)
    assert found["vbp_step"] == pytest.approx(-0.1 * core.LAG_STEP, rel=0.01)
    assert found["misfit"] < 0.1e-12


def test_lag_tells_a_longer_pole_and_a_larger_gain():
    short = core.lag_from_runs(lag_runs(tau=1.0e-9))
    long = core.lag_from_runs(lag_runs(tau=2.0e-9, kv=560e6))
    assert long["tau"] / short["tau"] == pytest.approx(2.0, rel=0.05)
    assert long["kv"] / short["kv"] == pytest.approx(2.0, rel=0.01)
    assert short["delay"] < 0.05e-9 and long["delay"] < 0.05e-9


def test_lag_from_a_downward_step_keeps_the_gain_positive():
    found = core.lag_from_runs(lag_runs(step=-core.LAG_STEP), step=-core.LAG_STEP)
    assert found["fraction"] < 0
    assert found["kv"] == pytest.approx(280e6, rel=0.01)
    assert found["tau"] == pytest.approx(1.2e-9, rel=0.03)


def test_lag_fails_on_a_wrong_sign_or_swapped_runs():
    with pytest.raises(CalibrationError, match="does not speed up"):
        core.lag_from_runs(lag_runs(kv=-280e6))
    with pytest.raises(CalibrationError, match="vp moved by -40.00 mV"):
        core.lag_from_runs(lag_runs()[::-1])


def test_lag_fails_when_vp_moved_twice_the_step():
    with pytest.raises(CalibrationError, match="vp moved by 80.00 mV"):
        core.lag_from_runs(lag_runs(step=2 * core.LAG_STEP))


def test_lag_reads_a_long_pole_and_fails_beyond_the_record():
    assert core.lag_from_runs(lag_runs(tau=5e-9))["tau"] == pytest.approx(5e-9, rel=0.01)
    with pytest.raises(CalibrationError, match="outside 0 to 7"):
        core.lag_from_runs(lag_runs(tau=30e-9))


def test_lag_fails_on_a_poor_fit():
    runs = lag_runs()
    wobble = 0.3 * np.sin(2 * np.pi * runs[1]["time"] / 3e-9) * (runs[1]["time"] > LAG_AT)
    runs[1]["v(xcore.p1)"] = runs[1]["v(xcore.p1)"] + wobble
    with pytest.raises(CalibrationError, match="misses the edges"):
        core.lag_from_runs(runs)


def test_lag_fails_on_missing_or_garbled_input():
    with pytest.raises(CalibrationError, match="not two"):
        core.lag_from_runs(lag_runs()[:1])
    with pytest.raises(CalibrationError, match="moves nothing"):
        core.lag_from_runs(lag_runs(), step=0.0)
    for node in ("v(xcore.vp)", "v(xcore.n1)", "v(xcore.vbp)"):
        runs = lag_runs()
        del runs[1][node]
        with pytest.raises(CalibrationError, match=node.replace("(", "\\(").replace(")", "\\)")):
            core.lag_from_runs(runs)
    runs = lag_runs()
    runs[1]["v(xcore.p1)"][4000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        core.lag_from_runs(runs)
    runs = lag_runs()
    runs[1]["v(xcore.vp)"][-10:] = np.inf
    with pytest.raises(CalibrationError, match="no finite vp"):
        core.lag_from_runs(runs)
    runs = lag_runs()
    runs[1]["time"] = runs[1]["time"] + 3e-12
    with pytest.raises(MeasurementError, match="before the step"):
        core.lag_from_runs(runs)
    runs = lag_runs()
    stopped = runs[1]["time"] > 12e-9
    runs[1]["v(xcore.p1)"][stopped] = 0.9
    runs[1]["v(xcore.n1)"][stopped] = 0.9
    with pytest.raises((CalibrationError, MeasurementError)):
        core.lag_from_runs(runs)



class LagDeckRecorder(Bench):
    """A bench that keeps the lag session's deck text and answers with synthetic runs."""

    def __init__(self):
        super().__init__("unused", "header.spice", "blocks.spice", 1.8)
        self.decks = []

    def session(self, name, body, steps, **settings):
        self.decks.append(self.deck(name, body, steps, **settings))
        return dict(zip([step.stem for step in steps], lag_runs(tau=1.5e-9)))


def test_lag_deck_steps_vp_alone_with_the_same_breakpoints():
    bench = LagDeckRecorder()
    found = core.vtoi_lag(bench, 3, 1.1015, 1.0787)
    assert found["tau"] == pytest.approx(1.5e-9, rel=0.03)
    lines = bench.decks[0].splitlines()
    assert "vlag_rest lag_rest 0 dc 1.078700" in lines
    assert "vlag_step xcore.vp lag_rest pulse(0 0.000000e+00 6.000000e-09 2.000e-11 2.000e-11 1 2)" in lines
    alters = [line for line in lines if line.startswith("alter @vlag_step[pulse]")]
    assert alters == ["alter @vlag_step[pulse] = [ 0 0.000000e+00 6.000000e-09 2.000e-11 2.000e-11 1 2 ]",
                      "alter @vlag_step[pulse] = [ 0 4.000000e-02 6.000000e-09 2.000e-11 2.000e-11 1 2 ]"]
    runs = [line for line in lines if line.startswith("tran ")]
    assert runs == ["tran 1.0000e-11 2.000000e-08 0 1.0000e-11"] * 2
    assert lines.index(alters[1]) < lines.index(runs[1], lines.index(runs[0]) + 1)
    starts = [line for line in lines if line.startswith(".ic ")]
    assert starts == [".ic v(xcore.vi)=1.101500 v(xcore.xpfd.rstb)=0", decks.ring_start("xcore.", 1.8)]
    # Injection and pumps stay off, band and trim as asked
    assert "vcode_band0 band0 0 dc 1.8" in lines and "vcode_band1 band1 0 dc 1.8" in lines
    assert "vcode_cp_en cp_en 0 dc 0.0" in lines and "vcode_inj_en inj_en 0 dc 0.0" in lines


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
