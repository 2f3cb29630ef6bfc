from pathlib import Path

import pytest

from siclo.ngspice import SimulationError, compose_netlist, elapsed_minutes, run, subcircuits, substitute

CASES = Path(__file__).parent / "cases"
LEAF = (CASES / "leaf_cells.spice").read_text()

# NETLISTS


def test_subcircuits_are_split_by_name():
    blocks = subcircuits(LEAF)
    assert list(blocks) == ["ring", "div2"]
    assert blocks["div2"].splitlines()[-1] == ".ends div2"
    assert "pfet" in blocks["ring"] and "pfet" not in blocks["div2"]


def test_unterminated_subcircuit_fails():
    with pytest.raises(SimulationError, match="ring has no .ends"):
        subcircuits(".subckt ring a b\nr1 a b 1k\n")


def test_compose_swaps_one_block_and_keeps_the_other():
    swapped = compose_netlist(LEAF, {"ring": ".subckt ring vdd vss vbp out\nrb out vss 1k\n.ends ring"})
    blocks = subcircuits(swapped)
    assert "rb out vss 1k" in blocks["ring"] and "pfet" not in blocks["ring"]
    assert blocks["div2"] == subcircuits(LEAF)["div2"]


def test_compose_adds_missing_kit_cells_once():
    kit = ".subckt tie vgnd vpwr hi lo\nr0 vgnd lo 1\n.ends\n.subckt spare a\n.ends\n"
    composed = compose_netlist(LEAF + kit.replace("r0", "r9"), {}, kit, ["tie"])
    assert composed.count(".subckt tie") == 1 and "r9" in composed
    composed = compose_netlist(LEAF, {}, kit, ["tie"])
    assert "r0 vgnd lo 1" in composed and "spare" not in composed
    with pytest.raises(SimulationError, match="kit cell missing_cell"):
        compose_netlist(LEAF, {}, kit, ["missing_cell"])


# RUNS

RC_DECK = """* rc step
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 10p {stop}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata {name}.txt v(out)
.endc
.end
"""


def test_run_returns_the_waveform(tmp_path):
    waves = run(RC_DECK.format(stop="4n", name="rc"), "rc", tmp_path, {"rc": (["v(out)"], 4e-9)})["rc"]
    assert waves["time"][-1] == pytest.approx(4e-9)
    assert waves["v(out)"][-1] == pytest.approx(1 - 2.718281828 ** -3, abs=2e-3)


def test_run_fails_on_a_deck_error(tmp_path):
    deck = RC_DECK.format(stop="4n", name="bad").replace("r1 in out 1k", "r1 in out")
    with pytest.raises(SimulationError, match="bad: ngspice failed"):
        run(deck, "bad", tmp_path, {"bad": (["v(out)"], 4e-9)})


def test_run_fails_on_an_unknown_subcircuit(tmp_path):
    deck = RC_DECK.format(stop="4n", name="missing").replace("c1 out 0 1p", "c1 out 0 1p\nx1 out 0 nosuch")
    with pytest.raises(SimulationError, match="missing: ngspice failed"):
        run(deck, "missing", tmp_path, {"missing": (["v(out)"], 4e-9)})


def test_run_fails_when_the_record_stops_short(tmp_path):
    with pytest.raises(SimulationError, match="stopped at"):
        run(RC_DECK.format(stop="2n", name="short"), "short", tmp_path, {"short": (["v(out)"], 4e-9)})


def test_run_fails_when_one_of_several_records_is_missing(tmp_path):
    deck = RC_DECK.format(stop="4n", name="first")
    with pytest.raises(Exception, match="second"):
        run(deck, "pair", tmp_path, {"first": (["v(out)"], 4e-9), "second": (["v(out)"], 4e-9)})


# RUN TIME

def test_elapsed_minutes_takes_the_last_report():
    text = (CASES / "rusage_log.txt").read_text()
    assert elapsed_minutes(text) == pytest.approx(90.6 / 60, abs=1e-9)


def test_elapsed_minutes_is_not_the_analysis_time():
    text = "Total analysis time (seconds) = 30\nTotal elapsed time (seconds) = 60.0\n"
    assert elapsed_minutes(text) == pytest.approx(1.0)


def test_elapsed_minutes_fails_without_a_report():
    text = (CASES / "rusage_log.txt").read_text().replace("Total elapsed time", "Total elapsed")
    with pytest.raises(SimulationError, match="no 'Total elapsed time' line"):
        elapsed_minutes(text)
    with pytest.raises(SimulationError, match="no 'Total elapsed time' line"):
        elapsed_minutes("")


def test_elapsed_minutes_fails_on_a_garbled_number():
    with pytest.raises(SimulationError, match="not a number"):
        elapsed_minutes("Total elapsed time (seconds) = 1.2.3\n")
    with pytest.raises(SimulationError, match="negative"):
        elapsed_minutes("Total elapsed time (seconds) = -4\n")


def test_substitute_replaces_the_one_occurrence():
    assert substitute("xa 1 2 ring\nxb 3 4 vtoi\n", "xb 3 4", "xb 5 4") == "xa 1 2 ring\nxb 5 4 vtoi\n"


def test_substitute_fails_on_a_missing_or_repeated_line():
    with pytest.raises(SimulationError, match="found 0"):
        substitute("xvtoi vdd 0 vmid vmid vmid ibn_vtoi zero zero vbp vtoi\n",
                           "xvtoi vdd 0 vmid vmid vmid ibn_vtoi vbp vtoi", "")
    with pytest.raises(SimulationError, match="found 2"):
        substitute("cw 1 0 1f\ncw 1 0 1f\n", "cw 1 0 1f", "")
