import numpy as np
import pytest

from siclo import isf, noise

# Common Mistakes Showroom: 13 Real-World Landmines, item 7 (Canonical Example C): a 5 GHz carrier
# at -100 dBc/Hz at 1 MHz falling at 20 dB a decade
CARRIER = 5e9
FREQUENCIES = np.logspace(3, 9, 61)
EXAMPLE_C = 1e-10 * (1e6 / FREQUENCIES) ** 2


def test_example_c_jitter_from_1_to_100_mhz():
    assert noise.jitter_rms(FREQUENCIES, EXAMPLE_C, CARRIER, (1e6, 100e6)) == pytest.approx(447.9e-15, abs=0.1e-15)


def test_dropping_the_factor_2_gives_316_7_fs():
    # Halving L is exactly what leaving the 2 out of 2 * integral of L does
    dropped = noise.jitter_rms(FREQUENCIES, EXAMPLE_C / 2, CARRIER, (1e6, 100e6))
    assert dropped == pytest.approx(316.7e-15, abs=0.1e-15)


def test_lower_edge_at_100_khz_gives_1422_8_fs():
    assert noise.jitter_rms(FREQUENCIES, EXAMPLE_C, CARRIER, (100e3, 100e6)) == pytest.approx(1422.8e-15, abs=0.2e-15)


def test_ssb_to_timing_keeps_the_factor_2():
    # sigma_t^2 is the integral of 2 L / (2 pi f_out)^2, so Example C's timing density gives 447.9 fs
    # over 1 to 100 MHz and would give 316.7 fs without the 2
    timing = noise.ssb_to_timing(EXAMPLE_C, CARRIER)
    sigma = np.sqrt(noise.integrate(FREQUENCIES, timing, (1e6, 100e6)))
    assert sigma == pytest.approx(447.9e-15, abs=0.1e-15)
    assert np.allclose(noise.timing_to_ssb(timing, CARRIER), EXAMPLE_C, rtol=1e-12, atol=0)


def test_ideal_divide_by_2_keeps_time_and_halves_phase():
    # Common Mistakes Showroom, item 11: 22.5 fs at 5 GHz stays 22.5 fs at 2.5 GHz
    ssb = EXAMPLE_C * (22.5 / 447.9) ** 2
    band = (1e6, 100e6)
    assert noise.jitter_rms(FREQUENCIES, ssb, CARRIER, band) == pytest.approx(22.5e-15, abs=0.01e-15)
    assert noise.phase_rms(FREQUENCIES, ssb, band) == pytest.approx(0.706e-3, abs=0.001e-3)
    half = noise.divided(ssb, 2)
    assert noise.jitter_rms(FREQUENCIES, half, CARRIER / 2, band) == pytest.approx(22.5e-15, abs=0.01e-15)
    assert noise.phase_rms(FREQUENCIES, half, band) == pytest.approx(0.353e-3, abs=0.001e-3)


def isf_with(gamma_dc, gamma_rms, samples=64):
    phases = np.arange(samples) * 2 * np.pi / samples
    amplitude = np.sqrt(2 * (gamma_rms ** 2 - gamma_dc ** 2))
    return phases, gamma_dc + amplitude * np.sin(phases)


@pytest.mark.parametrize("gamma_dc, corner", [(0.4, 320e3), (0.04, 3.2e3)])
def test_device_corner_maps_through_the_isf_dc_term(gamma_dc, corner):
    # A General Theory of Phase Noise in Electrical Oscillators, Eq. (24), with the worked
    # examples of Common Mistakes Showroom, item 5: a 1 MHz device corner, Gamma_rms = 1/sqrt(2)
    phases, curve = isf_with(gamma_dc, 1 / np.sqrt(2))
    found_dc, found_rms = isf.terms(phases, curve)
    assert found_dc == pytest.approx(gamma_dc, rel=1e-9)
    assert found_rms == pytest.approx(1 / np.sqrt(2), rel=1e-3)
    assert isf.flicker_corner(1e6, found_dc, found_rms) == pytest.approx(corner, rel=0.01)


def test_corner_of_the_phase_noise_follows_the_isf():
    phases, curve = isf_with(0.4, 1 / np.sqrt(2))
    white = np.full(phases.size, 1e-22)
    flicker = white * 1e6          # device 1/f corner at 1 MHz
    frequencies = np.logspace(3, 8, 501)
    ssb = isf.ring_phase_noise(frequencies, phases, curve, 1e-13, white, flicker)
    pure = isf.ring_phase_noise(frequencies, phases, curve, 1e-13, white, np.zeros(phases.size))
    corner = frequencies[np.argmin(abs(ssb / pure - 2))]
    assert corner == pytest.approx(320e3, rel=0.03)


def test_white_noise_level_of_eq_21():
    # L = Gamma_rms^2 i^2 / (2 q_max^2 w^2): Gamma = sin gives Gamma_rms^2 = 1/2
    phases = np.arange(64) * 2 * np.pi / 64
    ssb = isf.ring_phase_noise([1e6], phases, np.sin(phases), 2e-13, np.full(64, 4e-24), np.zeros(64))
    assert ssb[0] == pytest.approx(0.5 * 4e-24 / (2 * 4e-26 * (2 * np.pi * 1e6) ** 2), rel=1e-9, abs=0)


def lc_crossings(theta, omega, count=6):
    """Rising zero crossings of v = A cos(w t + theta), one to six cycles on."""
    return (1.5 * np.pi - theta + 2 * np.pi * np.arange(1, count + 1)) / omega


def kicked_lc(kick_phase, delta_v, amplitude=1.0, omega=2 * np.pi * 1e9):
    """A lossless LC tank kicked at phase kick_phase: the state (v, -dv/dt / w) turns on a circle,
    and the kick moves it along v."""
    v = amplitude * np.cos(kick_phase) + delta_v
    s = amplitude * np.sin(kick_phase)
    new_phase = kick_phase + np.angle((v + 1j * s) * np.exp(-1j * kick_phase))
    # Both waveforms are written from the kick's moment, t = 0
    return lc_crossings(kick_phase, omega), lc_crossings(new_phase, omega)


def test_rising_crossing_advances_phase():
    # Common Mistakes Showroom, item 4: for v = cos(x) the ISF is -sin(x), positive at the
    # rising zero crossing (x = 3 pi / 2), negative at the falling one, zero at the peak
    capacitance, amplitude = 1e-12, 1.0
    charge = 1e-15
    q_max = capacitance * amplitude
    period = 1e-9
    kick_phases = np.arange(16) * 2 * np.pi / 16
    advances = []
    for phase in kick_phases:
        before, after = kicked_lc(phase, charge / capacitance)
        advances.append(isf.phase_shift(before, after, period))
    phases, curve = isf.from_kicks(kick_phases, advances, charge, q_max)
    assert curve[12] == pytest.approx(1.0, rel=0.01)         # 3 pi / 2, rising
    assert curve[4] == pytest.approx(-1.0, rel=0.01)         # pi / 2, falling
    assert abs(curve[0]) < 0.01
    assert np.allclose(curve, -np.sin(phases), atol=0.01)


def test_flicker_accumulation_does_not_follow_root_n():
    # Common Mistakes Showroom, item 12: white FM grows as sqrt(N), flicker FM nearly as N
    frequencies = np.logspace(0, 12, 4001)
    carrier = 1e9
    white_fm = 1e-10 * (1e6 / frequencies) ** 2
    flicker_fm = 1e-10 * (1e6 / frequencies) ** 3
    white = noise.accumulated_jitter(frequencies, white_fm, carrier, [1, 100])
    flicker = noise.accumulated_jitter(frequencies, flicker_fm, carrier, [1, 100])
    assert white[1] / white[0] == pytest.approx(10.0, rel=0.01)
    assert flicker[1] / flicker[0] > 30


def test_white_fm_period_jitter_known_answer():
    # L = h / f^2 gives sigma^2(tau) = h tau / f0^2 with the single-sideband kernel of 8
    frequencies = np.logspace(0, 13, 6001)
    h, carrier = 100.0, 1e9
    found = noise.accumulated_jitter(frequencies, h / frequencies ** 2, carrier, [1])[0]
    assert found == pytest.approx(np.sqrt(h / carrier) / carrier, rel=0.01, abs=0)


@pytest.mark.parametrize("frequencies, density", [
    ([1e3, 1e4], [1e-10]),
    ([1e4, 1e3], [1e-10, 1e-10]),
    ([1e3, 1e4], [1e-10, np.nan]),
    ([1e3, 1e4], [1e-10, -1e-12]),
])
def test_garbled_spectrum_fails(frequencies, density):
    with pytest.raises(noise.NoiseError):
        noise.jitter_rms(frequencies, density, 1e9, (1e3, 1e4))


def test_band_outside_the_spectrum_fails():
    with pytest.raises(noise.NoiseError):
        noise.jitter_rms(FREQUENCIES, EXAMPLE_C, CARRIER, (10, 100e6))


def test_garbled_isf_fails(tmp_path):
    with pytest.raises(isf.IsfError):
        isf.terms(np.arange(4), np.ones(4))
    with pytest.raises(isf.IsfError):
        isf.terms(np.linspace(0, 7, 16), np.ones(16))
    (tmp_path / "bad.json").write_text('{"phases_rad": [0, 1]}')
    with pytest.raises(isf.IsfError):
        isf.load(tmp_path / "bad.json")
    with pytest.raises(isf.IsfError):
        isf.load(tmp_path / "missing.json")


def test_isf_record_round_trip(tmp_path):
    phases, curve = isf_with(0.1, 0.5)
    isf.save(tmp_path / "isf.json", phases, curve, 2e-13)
    loaded_phases, loaded, q_max, record = isf.load(tmp_path / "isf.json")
    assert np.allclose(loaded, curve) and q_max == 2e-13
    assert record["gamma_dc"] == pytest.approx(0.1, rel=1e-6)
