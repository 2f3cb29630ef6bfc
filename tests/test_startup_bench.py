import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from siclo import model
from siclo.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

US = 1e-6
NS = 1e-9


# SEQUENCE FROM THE RTL

def test_the_rtl_gives_the_logic_counts():
    constants = bench.rtl_constants(bench.RTL.read_text())
    assert constants == {"SETTLE_CYCLES": 16, "TRIAL_CYCLES": 4, "WINDOW_CYCLES": 32, "TARGET_COUNT": 32,
                         "BAND_START": 4}


def test_search_runs_from_1_32_to_4_20_us():
    times = bench.search_times(bench.rtl_constants(bench.RTL.read_text()))
    assert times["search_start"] == pytest.approx(1.32 * US, abs=1e-12)
    assert times["first_count"] == pytest.approx((1.40 * US, 2.04 * US), abs=1e-12)
    assert times["search_end"] == pytest.approx(4.20 * US, abs=1e-12)
    assert times["counts"][0] == times["first_count"]
    assert [end for start, end in times["counts"]] == pytest.approx([2.04 * US, 2.76 * US, 3.48 * US, 4.20 * US],
                                                                     abs=1e-12)


def test_search_length_agrees_with_the_model_sequence():
    constants = bench.rtl_constants(bench.RTL.read_text())
    times = bench.search_times(constants, ramp=0.0, period=1.0)
    assert times["search_start"] == model.SEQUENCE["settle"]
    assert times["search_end"] - times["search_start"] == model.SEQUENCE["band_search"]
    assert times["first_count"][1] - times["first_count"][0] == model.SEQUENCE["lock_window"]


def test_constants_read_sized_and_plain_values():
    text = "  localparam int SETTLE_CYCLES = 7;\n  localparam logic [2:0] BAND_START = 3'd6;\n"
    assert bench.rtl_constants(text, ("SETTLE_CYCLES", "BAND_START")) == {"SETTLE_CYCLES": 7, "BAND_START": 6}


def test_a_missing_constant_fails():
    with pytest.raises(MeasurementError, match="WINDOW_CYCLES"):
        bench.rtl_constants("localparam int SETTLE_CYCLES = 16;\nlocalparam int TRIAL_CYCLES = 4;\n"
                            "localparam logic [2:0] BAND_START = 3'd4;\n")


@pytest.mark.parametrize("value", ["16 + 1", "4'hF", "X", ""])
def test_a_garbled_constant_fails(value):
    with pytest.raises(MeasurementError):
        bench.rtl_constants(f"localparam int SETTLE_CYCLES = {value};\n", ("SETTLE_CYCLES",))


# SETTLING

def exponential(target, start, tau, stop=10 * US, points=20001):
    time = np.linspace(0, stop, points)
    return time, target + (start - target) * np.exp(-time / tau)


def test_settling_of_a_rising_exponential():
    # 100 mV below, 1 mV reached at tau ln 100
    time, value = exponential(0.9, 0.8, 1 * US)
    assert bench.settling_time(time, value, 0.9) == pytest.approx(np.log(100) * US, rel=1e-3)


def test_settling_of_a_falling_exponential():
    time, value = exponential(0.6, 0.8, 0.5 * US)
    assert bench.settling_time(time, value, 0.6) == pytest.approx(0.5 * np.log(200) * US, rel=1e-3)


def test_settling_takes_the_last_excursion():
    # Settled at 2 us, then a 3 mV kick at 6 us that decays with 0.2 us
    time, value = exponential(0.9, 0.7, 0.3 * US)
    value = value + np.where(time > 6 * US, 3e-3 * np.exp(-(time - 6 * US) / (0.2 * US)), 0.0)
    expected = 6 * US + 0.2 * US * np.log(3)
    assert bench.settling_time(time, value, 0.9) == pytest.approx(expected, abs=2e-9)


def test_settling_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * US
    value = np.array([0.0, 0.5, 0.6, 0.6])
    # 0.5 to 0.6 passes 0.599 at 0.99 of the step
    assert bench.settling_time(time, value, 0.6) == pytest.approx(1.99 * US, abs=1e-12)


def test_settling_tolerance_is_a_millivolt_each_side():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * US
    assert bench.settling_time(time, [0.6, 0.6009, 0.5991, 0.6], 0.6) == 0.0
    assert bench.settling_time(time, [0.6, 0.6, 0.6011, 0.6], 0.6) == pytest.approx((2 + 0.1 / 1.1) * US, abs=1e-12)
    assert bench.settling_time(time, [0.6, 0.5989, 0.6, 0.6], 0.6) == pytest.approx((1 + 0.1 / 1.1) * US, abs=1e-12)


def test_settling_needs_the_right_target():
    # The same record against half its end value never settles
    time, value = exponential(0.9, 0.8, 1 * US)
    with pytest.raises(MeasurementError, match="record's end"):
        bench.settling_time(time, value, 0.45)


def test_a_record_that_ends_unsettled_fails():
    time, value = exponential(0.9, 0.8, 5 * US)
    with pytest.raises(MeasurementError, match="record's end"):
        bench.settling_time(time, value, 0.9)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.1, np.nan, 0.1]),
    ([0.0, 2.0, 1.0], [0.1, 0.1, 0.1]),
    ([0.0, 1.0, 2.0], [0.1, 0.1]),
    ([0.0], [0.1]),
    ([], []),
])
def test_garbled_records_fail(time, value):
    with pytest.raises(MeasurementError):
        bench.settling_time(time, value, 0.1)


def test_a_bad_target_or_tolerance_fails():
    with pytest.raises(MeasurementError):
        bench.settling_time([0.0, 1.0], [0.1, 0.1], np.nan)
    with pytest.raises(MeasurementError):
        bench.settling_time([0.0, 1.0], [0.1, 0.1], 0.1, tolerance=0.0)


# FREQUENCY IN A WINDOW

def chirp(stop=600 * NS, points=600001):
    """p1 - n1 of a ring at 400 MHz up to 300 ns and at 800 MHz after it."""
    time = np.linspace(0, stop, points)
    frequency = np.where(time < 300 * NS, 400e6, 800e6)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    return time, np.sin(phase)


def test_frequency_before_and_after_a_step():
    time, difference = chirp()
    assert bench.ring_frequency(time, difference, 290 * NS) == pytest.approx(400e6, rel=1e-4)
    assert bench.ring_frequency(time, difference, 600 * NS) == pytest.approx(800e6, rel=1e-4)


def test_frequency_takes_only_the_window_before_its_moment():
    # A window ending 50 ns into the faster part would read between the two if it ran on past
    time, difference = chirp()
    assert bench.ring_frequency(time, difference, 450 * NS, span=100 * NS) == pytest.approx(800e6, rel=1e-4)
    assert bench.ring_frequency(time, difference, 300 * NS, span=100 * NS) == pytest.approx(400e6, rel=1e-4)


def test_frequency_reads_rising_edges():
    # Rising edges every 1 ns, falling edges 0.2 ns after each rise for the first half and
    # 0.7 ns after it for the second, so falling edges would read 0.98 GHz
    rises = np.arange(0, 20) * NS
    falls = rises + np.where(np.arange(20) < 10, 0.2, 0.7) * NS
    time = np.sort(np.concatenate([rises - 0.01 * NS, rises + 0.01 * NS, falls - 0.01 * NS, falls + 0.01 * NS]))
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value[(time > rise) & (time < fall)] = 1.0
    value -= 0.5
    assert bench.ring_frequency(time, value, 19.5 * NS, span=20 * NS) == pytest.approx(1e9, rel=1e-9)
    falling = bench.measure.crossings(time, value, 0.0, "fall")
    assert bench.window_frequency(falling, 19.5 * NS, span=20 * NS) != pytest.approx(1e9, rel=1e-2)


def test_frequency_is_the_mean_from_first_to_last_edge():
    # Periods of 1, 1 and 4 ns: three periods in 6 ns, where a line through the edges reads 0.53 GHz
    edges = np.array([0.0, 1.0, 2.0, 6.0]) * NS
    assert bench.window_frequency(edges, 6 * NS, span=10 * NS) == pytest.approx(0.5e9, rel=1e-12)
    assert bench.window_frequency(edges, 5 * NS, span=10 * NS) == pytest.approx(1e9, rel=1e-12)
    assert bench.window_frequency(edges, 6 * NS, span=5.5 * NS) == pytest.approx(0.4e9, rel=1e-12)


def test_first_count_of_a_ring_speeding_up_reads_its_mean():
    # 300 to 500 MHz linearly over the first trial's count window: the count sees 400 MHz, where
    # the window's last 100 ns alone read 484 MHz
    times = bench.search_times(bench.rtl_constants(bench.RTL.read_text()))
    start, end = times["first_count"]
    time = np.linspace(start - 50 * NS, end + 50 * NS, 400001)
    ramp = np.clip((time - start) / (end - start), 0.0, 1.0)
    frequency = 300e6 + 200e6 * ramp
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    assert bench.ring_frequency(time, np.sin(phase), end, end - start) == pytest.approx(400e6, rel=5e-3)
    assert bench.ring_frequency(time, np.sin(phase), end) == pytest.approx(484.4e6, rel=5e-3)


# FIRST TRIAL'S COUNT

def test_divided_counts_over_divider_phases():
    # Ring edges every 1 ns: 448 in a 448 ns window give exactly 32 at N = 14, 449 give 32 or 33
    edges = np.arange(0, 1000) * NS
    assert bench.divided_counts(edges, 100.5 * NS, 548.5 * NS, 14) == (32, 32)
    assert bench.divided_counts(edges, 100.5 * NS, 549.5 * NS, 14) == (32, 33)
    assert bench.divided_counts(edges, 100.5 * NS, 549.5 * NS, 7) == (64, 65)


def test_divided_counts_take_edges_after_start_up_to_end():
    edges = np.arange(0, 100) * NS
    assert bench.divided_counts(edges, 10 * NS, 20 * NS, 1) == (10, 10)
    assert bench.divided_counts(edges, 9.99 * NS, 20 * NS, 1) == (11, 11)


@pytest.mark.parametrize("edges, start, end, divide", [
    (np.arange(0, 100) * NS, 20 * NS, 10 * NS, 14),
    (np.arange(0, 100) * NS, 10 * NS, 20 * NS, 0),
    (np.arange(0, 100) * NS, 10 * NS, 20 * NS, 14.0),
    (np.arange(0, 100) * NS, 200 * NS, 300 * NS, 14),
    (np.array([0.0, 2.0, 1.0, 3.0]) * NS, 0.0, 5 * NS, 1),
    (np.array([0.0, np.nan, 3.0]) * NS, 0.0, 5 * NS, 1),
])
def test_a_bad_count_window_fails(edges, start, end, divide):
    with pytest.raises(MeasurementError):
        bench.divided_counts(edges, start, end, divide)


def test_garbled_edges_fail():
    with pytest.raises(MeasurementError):
        bench.window_frequency(np.array([0.0, 2.0, 1.0, 3.0]) * NS, 3 * NS)
    with pytest.raises(MeasurementError):
        bench.window_frequency(np.array([0.0, 1.0, np.nan, 3.0]) * NS, 3 * NS)


def test_frequency_of_a_stopped_ring_fails():
    time = np.linspace(0, 200 * NS, 2001)
    with pytest.raises(MeasurementError, match="too few"):
        bench.ring_frequency(time, np.full_like(time, 0.01), 200 * NS)
    with pytest.raises(MeasurementError, match="too few"):
        bench.window_frequency(np.array([10, 20]) * NS, 100 * NS)


def test_frequency_of_a_garbled_record_fails():
    time, difference = chirp(points=6001)
    difference[100] = np.nan
    with pytest.raises(MeasurementError):
        bench.ring_frequency(time, difference, 290 * NS)


# OPERATING POINT

def test_every_settled_node_is_recorded_and_held():
    assert set(bench.SETTLED) == {"vbp", "tailgate", "copygate"}
    assert set(bench.SETTLED.values()) <= set(bench.OUTPUTS)
    assert {"v(p1)", "v(n1)"} <= set(bench.OUTPUTS)


def test_operating_point_from_the_log():
    log = ("Circuit: x\nresult vbp 9.922895e-01\nresult tailgate 0.6069522\nresult copygate 0.704987\n"
           "No. of Data Rows : 1\n")
    assert bench.operating_point(log, list(bench.SETTLED)) == {"vbp": 0.9922895, "tailgate": 0.6069522,
                                                               "copygate": 0.704987}
    with pytest.raises(MeasurementError, match="copygate"):
        bench.operating_point(log.replace("copygate", "copy"), list(bench.SETTLED))


@pytest.mark.parametrize("log", [
    "result vbp 0.99\n",
    "result vbp 0.99\nresult tailgate ?\n",
    "result vbp 0.99\nresult tailgate nan\n",
    "",
])
def test_a_missing_or_garbled_operating_point_fails(log):
    with pytest.raises(MeasurementError):
        bench.operating_point(log, ["vbp", "tailgate"])


# DECKS

def sources(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "vx"}


def test_ramp_deck_holds_vi_rst_until_search_ends():
    body = sources(bench.ramp_body(4, 4.2 * US))
    assert body["xvtoi"].split()[7:9] == ["vi_rst", "one"]
    assert body["vsupply"] == "vsupply vdd 0 pwl(0 0 1.0000e-06 {vdd})"
    levels = re.search(r"pwl\((.*)\)", body["vrst"]).group(1).split()
    assert [float(value) for value in levels[0::2]] == pytest.approx([0, 1e-6, 4.2e-6, 4.2002e-6])
    assert levels[1::2] == ["0", "{vdd}", "{vdd}", "0"]


def test_band_code_of_the_ramp_deck():
    body = sources(bench.ramp_body(4, 4.2 * US))
    assert body["vband0"].endswith("dc 0") and body["vband1"].endswith("dc 0")
    assert "pwl" in body["vband2"]
    body = sources(bench.ramp_body(3, 4.2 * US))
    assert "pwl" in body["vband0"] and "pwl" in body["vband1"] and body["vband2"].endswith("dc 0")


def test_held_deck_is_at_the_full_supply_with_vi_rst_low():
    body = sources(bench.held_body(4))
    assert body["vsupply"] == "vsupply vdd 0 {vdd}"
    assert body["vrst"] == "vrst vi_rst 0 dc 0"
    assert body["xvtoi"].split()[7:9] == ["vi_rst", "one"]
    assert body["vband2"].endswith("dc {vdd}") and body["vband0"].endswith("dc 0")


def ports(instance, subcircuit):
    """Node of each port of an instance line, by the port names of its .subckt line."""
    names = subcircuit.split()[2:]
    nodes = instance.split()[1:-1]
    assert len(nodes) == len(names), f"{instance!r} does not fit {subcircuit!r}"
    return dict(zip(names, nodes))


@pytest.mark.parametrize("body", [bench.ramp_body(4, 4.2 * US), bench.held_body(4)], ids=["ramp", "held"])
def test_vtoi_controls_are_driven_as_the_logic_drives_them(body):
    definition = next(line for line in (ROOT / "circuits" / "vtoi.spice").read_text().splitlines()
                      if line.startswith(".subckt vtoi "))
    lines = sources(body)
    nodes = ports(lines["xvtoi"], definition)
    assert nodes["vi_rst"] == "vi_rst" and lines["vrst"].startswith("vrst vi_rst 0 ")
    # copy_track high through the run, from the tie cell's HI output
    tie = lines["xtie"].split()
    assert tie[-1] == "sky130_fd_sc_hd__conb_1" and tie[1:5] == ["0", "0", "vdd", "vdd"]
    assert nodes["copy_track"] == tie[5] == "one"
    assert (nodes["vi"], nodes["vp"], nodes["vmid"], nodes["vbp"]) == ("vmid", "vmid", "vmid", "vbp")
    assert "copy_track low" not in body
