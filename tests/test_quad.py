import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "quad.sp"
PERIOD = 1.25e-9
EDGE = 50e-12
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def measurement():
    """The quad deck's own edge and figure code, from its edge times to its run report."""
    text = DECK.read_text()
    start, end = text.index("* EDGE TIMES"), text.index("rusage")
    return text[start:end]


def pulses(first, second, duty_pct, rise_deg, fall_deg):
    """Pulse sources whose half-supply crossings give these spacings and the first one's duty cycle."""
    delay = 0.2e-9
    rise90 = delay + rise_deg / 360 * PERIOD
    fall0 = delay + duty_pct / 100 * PERIOD
    fall90 = fall0 + fall_deg / 360 * PERIOD
    width0 = fall0 - delay - EDGE
    width90 = fall90 - rise90 - EDGE
    return (f"v{first} {first} 0 pulse(0 1.8 {delay - EDGE / 2} {EDGE} {EDGE} {width0} {PERIOD})\n"
            f"v{second} {second} 0 pulse(0 1.8 {rise90 - EDGE / 2} {EDGE} {EDGE} {width90} {PERIOD})\n")


# The ring's negative nodes sit at half the supply, so each stage crosses with its positive node.
RING = pulses("p0", "p2", 49.0, 91.0, 88.5) + "vn0 n0 0 0.9\nvn2 n2 0 0.9\n"


def clocks(duty_pct, rise_deg, fall_deg):
    return pulses("clk0", "clk90", duty_pct, rise_deg, fall_deg) + RING


def simulate(sources, folder):
    deck = ("quad measurement on ideal clocks\n" + sources +
            ".control\nset num_threads=1\nlet cycles = 8\nlet settle = 10n\n"
            "tran 20p 25n 0 20p\nlet half = 0.9\nlet code = 3\nlet offset = 0\n"
            + measurement() + ".endc\n.end\n")
    path = Path(folder) / "quad.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode, result.stdout


def figures(sources, folder):
    code, output = simulate(sources, folder)
    if code != 0:
        raise AssertionError(f"ngspice exit code {code}:\n{output}")
    return {name: float(value) for name, value in FIGURE.findall(output)}


# KNOWN ANSWERS
# The worst spacing and the duty cycle farthest from 50 % are each picked from either side.
@pytest.mark.parametrize("duty, rise, fall, error, worst_duty", [
    (45.0, 96.0, 92.0, 6.0, 45.0 - 4 / 3.6),
    (53.0, 92.0, 96.0, 6.0, 53.0 + 4 / 3.6),
    (45.0, 90.0, 117.0, 27.0, 45.0),
    (56.0, 84.0, 90.0, 6.0, 56.0 + 6 / 3.6),
])
def test_known_spacing_and_duty(tmp_path, duty, rise, fall, error, worst_duty):
    found = figures(clocks(duty, rise, fall), tmp_path)
    assert found["spacing_rise_deg"] == pytest.approx(rise, abs=0.02)
    assert found["spacing_fall_deg"] == pytest.approx(fall, abs=0.02)
    assert found["duty_clk0_pct"] == pytest.approx(duty, abs=0.01)
    assert found["quad_error_deg"] == pytest.approx(error, abs=0.02)
    assert found["duty_pct"] == pytest.approx(worst_duty, abs=0.01)
    assert found["f_mhz"] == pytest.approx(800, abs=0.1)
    assert found["ring_error_deg"] == pytest.approx(1.5, abs=0.02)
    assert found["ring_duty_pct"] == pytest.approx(49.0 - 2.5 / 3.6, abs=0.01)


def test_lagging_clk0_reads_as_large_spacing(tmp_path):
    found = figures(clocks(50.0, 270.0, 270.0), tmp_path)
    assert found["quad_error_deg"] == pytest.approx(180, abs=0.05)


# BROKEN INPUT
def test_stopped_clk90_fails(tmp_path):
    sources = pulses("clk0", "clk90", 50.0, 90.0, 90.0).split("\n")[0] + "\nvclk90 clk90 0 0\n" + RING
    code, output = simulate(sources, tmp_path)
    assert code != 0
    assert "error:" in output
    assert "quad_error_deg =" not in output


def test_stopped_clk0_fails(tmp_path):
    sources = "vclk0 clk0 0 1.8\n" + pulses("clk0", "clk90", 50.0, 90.0, 90.0).split("\n")[1] + "\n" + RING
    code, output = simulate(sources, tmp_path)
    assert code != 0
    assert "error:" in output
