from dataclasses import replace

import numpy as np
import pytest

from siclo import noise
from siclo.model import LoopParameters

PLAN = LoopParameters()


def test_loop_suppresses_the_ring_inside_its_bandwidth():
    frequencies = np.array([10e3, 100e3, 20e6])
    fallback = abs(noise.transfers(PLAN, "fallback", frequencies)["ring"])
    injected = abs(noise.transfers(PLAN, "inject", frequencies)["ring"])
    assert fallback[0] < 0.01 and fallback[2] > 0.9
    assert np.all(injected < fallback)


def test_pulse_removes_beta_at_high_offsets():
    # Pumps off: e[k+1] = (1 - beta) e[k] + beta p gives beta / (2 - beta) at half the reference
    # and 1 at DC
    quiet = replace(PLAN, i_int=1e-18, i_prop=1e-18)
    shaped = abs(noise.transfers(quiet, "inject", [25e6, 1e3])["pulse"])
    assert shaped[0] == pytest.approx(0.3 / 1.7, rel=1e-6)
    assert shaped[1] == pytest.approx(1.0, rel=1e-6)


def test_control_noise_becomes_ring_timing():
    # 1 uV/rtHz at 400 MHz/V is 400 Hz/rtHz, so L(1 MHz) = 400^2 / (2 * 1e12)
    timing = noise.control_to_timing(PLAN, [1e6], [1e-12], 400e6)
    ssb = noise.timing_to_ssb(timing, PLAN.f_target)
    assert ssb[0] == pytest.approx(400.0 ** 2 / 2e12, rel=1e-9)


def test_unknown_source_entry_fails():
    with pytest.raises(noise.NoiseError):
        noise.output_noise(PLAN, "inject", [1e6], {"ring": ("vco", [1e-30])})


def test_spectrum_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 1e-9\n1e5 1e-9\n")
    frequencies, values = noise.read_spectrum(path, "onoise_spectrum")
    assert list(frequencies) == [1e3, 1e4, 1e5] and values[0] == 2e-9


@pytest.mark.parametrize("text", ["", "time onoise_spectrum\n1 2\n2 3\n3 4\n",
                                  "frequency onoise_spectrum\n1e3 2e-9\n1e4 x\n1e5 1e-9\n",
                                  "frequency onoise_spectrum\n1e3 2e-9\n1e4\n1e5 1e-9\n"])
def test_garbled_spectrum_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path, "onoise_spectrum")


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "missing.txt", "onoise_spectrum")


def edge_level_jitter(beta, ratio, sigma, cycles=60000, seed=7):
    """rms timing error over every edge of a ring with white FM, corrected by a pulse alone."""
    rng = np.random.default_rng(seed)
    steps = rng.normal(0.0, sigma, (cycles, ratio))
    last = 0.0
    squares = 0.0
    for row in steps:
        # The pulse lands on the cycle's first edge and removes beta of the error there
        first = (1 - beta) * (last + row[0])
        walk = first + np.cumsum(row[1:])
        squares += first ** 2 + np.sum(walk ** 2)
        last = walk[-1]
    return np.sqrt(squares / (cycles * ratio))


def pulsed_walk_jitter(beta, ratio, sigma):
    """The same rms in closed form.

    The pulsed edge settles at a variance a = (1 - beta)^2 (a + N sigma^2), and the edge k ring
    periods after it holds a + k sigma^2, so the mean over the cycle is a + (N - 1) sigma^2 / 2."""
    keep = (1 - beta) ** 2
    pulsed = keep * ratio / (1 - keep)
    return sigma * np.sqrt(pulsed + (ratio - 1) / 2)


@pytest.mark.parametrize("beta", [0.2, 0.4])
def test_closed_form_matches_the_edge_walk(beta):
    expected = pulsed_walk_jitter(beta, PLAN.ratio, 100e-15)
    assert edge_level_jitter(beta, PLAN.ratio, 100e-15) == pytest.approx(expected, rel=0.01, abs=0)


@pytest.mark.parametrize("beta", [0.2, 0.4])
def test_injected_jitter_counts_every_edge(beta):
    # White FM of sigma per ring period is a one-sided timing density sigma^2 f_out / (2 pi^2 f^2).
    # Keep the tolerance well under 1.4 %, which is what reading every edge one ring period
    # late adds at beta = 0.2.
    quiet = replace(PLAN, i_int=1e-18, i_prop=1e-18, beta=beta)
    sigma = 100e-15
    f_out = quiet.f_target
    frequencies = np.logspace(3, np.log10(20 * f_out), 60000)
    timing = sigma ** 2 * f_out / (2 * np.pi ** 2 * frequencies ** 2)
    shaped = noise.output_noise(quiet, "inject", frequencies, {"ring": ("ring", timing)})["ring"]
    found = noise.jitter_rms(frequencies, shaped, f_out, (frequencies[0], frequencies[-1]))
    expected = pulsed_walk_jitter(beta, quiet.ratio, sigma)
    assert found == pytest.approx(expected, rel=1e-3, abs=0)


CONTRIBUTIONS = """ frequency frequency inoise_spectrum onoise.m.x1.m1 onoise.m.x1.m1.1overf onoise.m.x2.m2 onoise_spectrum
 1e3 1e3 2e-6 3e-6 0 4e-6 5e-6
 1e4 1e4 1e-6 1.5e-6 0 2e-6 2.5e-6
 1e5 1e5 1e-6 1.5e-6 0 2e-6 2.5e-6
"""


def test_contributions_referred_to_the_input(tmp_path):
    # Gain 2.5 from input to output: 3 uV of 5 at the output is 1.2 uV at the input, 1.6 with the other
    path = tmp_path / "noise.txt"
    path.write_text(CONTRIBUTIONS)
    frequencies, columns = noise.read_columns(path)
    assert list(frequencies) == [1e3, 1e4, 1e5]
    assert columns["onoise.m.x1.m1.1overf"][0] == 0
    one = noise.referred(columns, ["onoise.m.x1.m1"])
    both = noise.referred(columns, ["onoise.m.x1.m1", "onoise.m.x2.m2"])
    assert np.allclose(one, [1.2e-6 ** 2, 0.6e-6 ** 2, 0.6e-6 ** 2], rtol=1e-12, atol=0)
    assert np.allclose(both, [2e-6 ** 2, 1e-6 ** 2, 1e-6 ** 2], rtol=1e-12, atol=0)


@pytest.mark.parametrize("text", ["", "time a\n1 2\n2 3\n3 4\n",
                                  CONTRIBUTIONS.replace("1.5e-6 0", "-1.5e-6 0", 1),
                                  CONTRIBUTIONS.replace("2.5e-6\n", "x\n", 1),
                                  CONTRIBUTIONS.replace("1e4 1e4", "1e2 1e2")])
def test_garbled_contributions_fail(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path)


def test_missing_contribution_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(CONTRIBUTIONS)
    _, columns = noise.read_columns(path)
    with pytest.raises(noise.NoiseError):
        noise.referred(columns, ["onoise.m.x3.m3"])
    with pytest.raises(noise.NoiseError):
        noise.referred(columns, [])
