import numpy as np
import pytest

from siclo import preset_runs, presets
from siclo.presets import CalibrationError

# PUMPS


def pump_results(offsets, up=-6.3e-6, dn=6.1e-6, boost=3.9, rest_vp=-0.007, rp_ip=0.39, r_p=19e3, cut=0.26):
    found = {"c_i": 9.9e-12, "c_p": 0.6e-12}
    for index, _ in enumerate(offsets):
        found[f"upcut_{index}_vp"] = rest_vp + cut * rp_ip
        found[f"dncut_{index}_vp"] = rest_vp - cut * rp_ip
        for state, current, vp in (("up", up, rest_vp + rp_ip), ("dn", dn, rest_vp - rp_ip), ("rest", 1e-9, rest_vp)):
            for flag, scale in ((0, 1.0), (1, boost)):
                found[f"{state}{flag}_{index}_i"] = current * scale
                found[f"{state}{flag}_{index}_vp"] = vp
        found[f"test_{index}_vp"] = rest_vp + r_p * preset_runs.TEST_CURRENT
    return found


def test_pump_figures_known_answer():
    figures, c_i, c_p = preset_runs.pump_figures(pump_results([-0.25, 0.03]), [-0.25, 0.03])
    figure = figures[1]
    assert figure["offset"] == 0.03
    assert figure["i_int"] == pytest.approx(6.2e-6, rel=1e-9)
    assert figure["boost"] == pytest.approx(3.9, rel=1e-9)
    assert figure["r_p"] == pytest.approx(19e3, rel=1e-9)
    assert figure["rp_ip"] == pytest.approx(0.39, rel=1e-9)
    assert figure["i_prop"] == pytest.approx(0.39 / 19e3, rel=1e-9)
    assert figure["prop_cut"] == pytest.approx(0.26, rel=1e-9)
    assert figure["vp_rest"] == pytest.approx(-0.007, abs=1e-12)
    assert (c_i, c_p) == (9.9e-12, 0.6e-12)


def test_pump_figures_refuse_a_swapped_pump_or_missing_lines():
    offsets = [0.0]
    with pytest.raises(CalibrationError, match="wrong sign"):
        preset_runs.pump_figures(pump_results(offsets, up=6.3e-6, dn=-6.1e-6), offsets)
    with pytest.raises(CalibrationError, match="wrong sign"):
        preset_runs.pump_figures(pump_results(offsets, rp_ip=-0.39), offsets)
    found = pump_results(offsets)
    del found["dn1_0_i"]
    with pytest.raises(CalibrationError, match="dn1_0_i"):
        preset_runs.pump_figures(found, offsets)
    found = pump_results(offsets)
    del found["upcut_0_vp"]
    with pytest.raises(CalibrationError, match="upcut_0_vp"):
        preset_runs.pump_figures(found, offsets)
    found = pump_results(offsets)
    del found["c_i"]
    with pytest.raises(CalibrationError, match="c_i"):
        preset_runs.pump_figures(found, offsets)


def test_pump_figures_read_the_cut_at_each_offset_and_refuse_a_cut_that_raises_the_current():
    offsets = [-0.25, 0.25]
    found = pump_results(offsets, cut=0.24)
    found["upcut_1_vp"], found["dncut_1_vp"] = -0.007 + 0.39 * 0.3, -0.007 - 0.39 * 0.3
    figures, _, _ = preset_runs.pump_figures(found, offsets)
    assert [figure["prop_cut"] for figure in figures] == [pytest.approx(0.24, rel=1e-9), pytest.approx(0.3, rel=1e-9)]
    with pytest.raises(CalibrationError, match="raises"):
        preset_runs.pump_figures(pump_results(offsets, cut=1.2), offsets)
    with pytest.raises(CalibrationError, match="wrong sign"):
        preset_runs.pump_figures(pump_results(offsets, cut=-0.25), offsets)


def test_pump_control_cuts_only_for_the_cut_readings():
    control = preset_runs.pump_control(1.8, [0.0, 0.25])
    cut_high = False
    for line in control:
        if line.startswith("alter vprop_cut"):
            cut_high = not line.endswith("= 0") and not line.endswith("= 0.0")
        if line.startswith("echo result"):
            name = line.split()[2]
            assert cut_high == ("cut" in name), name
    assert not cut_high
    assert sum(line.startswith("echo result upcut_") for line in control) == 2
    assert preset_runs.PUMPS.count("vprop_cut prop_cut 0 dc 0") == 1
    assert " cp_en prop_cut vmid ibn_cpp vp cp_prop" in preset_runs.PUMPS


def test_operating_pumps_picks_the_operating_offset():
    figures, c_i, c_p = preset_runs.pump_figures(pump_results([-0.25, 0.03, 0.25], boost=4.2), [-0.25, 0.03, 0.25])
    chosen = preset_runs.operating_pumps(figures, 0.03, c_i, c_p)
    assert chosen["offset"] == 0.03 and chosen["c_i"] == 9.9e-12 and chosen["boost"] == pytest.approx(4.2)
    with pytest.raises(CalibrationError, match="no pump figures"):
        preset_runs.operating_pumps(figures, 0.1, c_i, c_p)


def test_log_results_read_numbers_and_refuse_garbage():
    found = preset_runs.log_results("result up0_0_i -6.2e-06\nnoise\nresult c_i 9.9e-12\n")
    assert found == {"up0_0_i": -6.2e-6, "c_i": 9.9e-12}
    with pytest.raises(CalibrationError, match="not a number"):
        preset_runs.log_results("result c_i nan,0\n")


NETLIST = """.subckt cp_int vdd vss vi sense
XCint1 vi vss sky130_fd_pr__cap_mim_m3_1 w=35.1 l=35.1 $ C_I
XCint2 vss vi sky130_fd_pr__cap_mim_m3_1 w=35.1 l=35.1
XCrep rep vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XMsw vi g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt cp_prop vdd vss vp
Cprop vp bottom 0.6p
.ends
"""


def test_capacitors_between_two_nodes():
    found = preset_runs.capacitors(NETLIST, "cp_int", "vi", "vss")
    assert found == [("x", "sky130_fd_pr__cap_mim_m3_1 w=35.1 l=35.1")] * 2
    assert preset_runs.capacitors(NETLIST, "cp_prop", "vp", "bottom") == [("c", "0.6p")]
    deck = preset_runs.capacitor_deck(NETLIST, "c_i", "cp_int", "vi", "vss").splitlines()
    assert deck == ["vc_i_measure c_i_node 0 dc 0 ac 1",
                    "xc_i0 c_i_node 0 sky130_fd_pr__cap_mim_m3_1 w=35.1 l=35.1",
                    "xc_i1 c_i_node 0 sky130_fd_pr__cap_mim_m3_1 w=35.1 l=35.1"]
    with pytest.raises(CalibrationError, match="no capacitor between vi and sense"):
        preset_runs.capacitors(NETLIST, "cp_int", "vi", "sense")
    with pytest.raises(CalibrationError, match="no subcircuit cp_x"):
        preset_runs.capacitors(NETLIST, "cp_x", "vi", "vss")


# GAINS


def test_vp_gain_known_answer():
    assert preset_runs.vp_gain([800e6, 812e6], [0.893, 0.943]) == pytest.approx(240e6, rel=1e-9)
    with pytest.raises(CalibrationError, match="moved vp by 1.0 mV"):
        preset_runs.vp_gain([800e6, 812e6], [0.893, 0.894])
    with pytest.raises(CalibrationError, match="does not speed up"):
        preset_runs.vp_gain([812e6, 800e6], [0.893, 0.943])


# TRIM CODES


def test_codes_around_the_prediction():
    assert presets.codes_around(6.4) == [5, 6, 7]
    assert presets.codes_around(6.6) == [6, 7, 8]
    assert presets.codes_around(-0.8) == [0, 1]
    assert presets.codes_around(15.2) == [14, 15]
    with pytest.raises(CalibrationError, match="not finite"):
        presets.codes_around(np.nan)


def settled_errors(codes, zero_code, step=25e-12):
    return {code: (code - zero_code) * step for code in codes}


@pytest.mark.parametrize("zero_code, stop", [(5.5, 5), (6.5, 6), (9.5, 10), (10.5, 11)])
def test_walk_from_a_few_codes_matches_the_walk_from_all(zero_code, stop):
    every = settled_errors(range(16), zero_code)
    few = {code: every[code] for code in presets.codes_around(zero_code)}
    assert presets.calibrated_code(presets.drift_from_codes(few, 0.0)) == stop
    assert presets.calibrated_code(lambda code: every[code] > 0.0) == stop


def test_a_code_on_the_unbracketed_side_fails():
    few = settled_errors([3, 4, 5], 9.5)
    drift = presets.drift_from_codes(few, 0.0)
    assert drift(2) is False
    with pytest.raises(CalibrationError, match="code 8 lies outside"):
        drift(8)


def test_the_unmeasured_code_is_named():
    drift = presets.drift_from_codes(settled_errors([5, 6, 7, 8, 9], 3.5), 0.0)
    with pytest.raises(presets.UnmeasuredCode, match="code 4 lies outside") as missing:
        presets.calibrated_code(drift)
    assert missing.value.code == 4


def test_codes_to_reach_either_side():
    assert presets.codes_to_reach([5, 6, 7], 3) == [3, 4]
    assert presets.codes_to_reach([5, 6, 7], 9) == [8, 9]
    assert presets.codes_to_reach([5, 6, 7], 8) == [8]
    assert presets.codes_to_reach([5, 6, 7], 6) == []


def test_a_walk_past_the_measured_codes_ends_once_they_are_extended():
    every = settled_errors(range(16), 3.5)
    measured = {code: every[code] for code in [5, 6, 7, 8, 9]}
    while True:
        try:
            stop = presets.calibrated_code(presets.drift_from_codes(measured, 0.0))
            break
        except presets.UnmeasuredCode as missing:
            measured.update((code, every[code]) for code in presets.codes_to_reach(measured, missing.code))
    assert stop == 3
    assert sorted(measured) == list(range(3, 10))


def test_codes_that_are_not_neighbours_or_do_not_rise_fail():
    with pytest.raises(CalibrationError, match="neighbours"):
        presets.drift_from_codes({4: -1e-12, 6: 1e-12}, 0.0)
    with pytest.raises(CalibrationError, match="do not rise"):
        presets.drift_from_codes({4: 1e-12, 5: -1e-12}, 0.0)
    with pytest.raises(CalibrationError, match="neighbours"):
        presets.drift_from_codes({}, 0.0)


def test_print_pumps_names_each_place(capsys):
    offsets = [-0.25, 0.03, 0.25]
    figures, c_i, c_p = preset_runs.pump_figures(pump_results(offsets), offsets)
    preset_runs.print_pumps(figures, c_i, c_p)
    printed = capsys.readouterr().out
    assert "i_int_operating_ua = 6.200" in printed and "i_int_boosted_high_ua = 24.180" in printed
    assert "r_p_low_kohm = 19.00" in printed and "c_i_pf = 9.900" in printed
    assert "prop_cut_ratio_operating = 0.2600" in printed
    with pytest.raises(CalibrationError, match="places"):
        preset_runs.print_pumps(figures[:2], c_i, c_p)
