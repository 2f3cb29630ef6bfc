from pathlib import Path

import numpy as np

from siclo import model

ROOT = Path(__file__).resolve().parent.parent

BAND = (10e3, 25e6)
CONVENTION = "single-sideband L(f), sigma_t = sqrt(2 * integral of L df) / (2 pi f_out)"


class NoiseError(Exception):
    pass


def checked_spectrum(frequencies, density, band=None):
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise NoiseError("a spectrum needs matching one-dimensional frequency and density arrays")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseError("densities must be positive")
    if band is not None:
        low, high = band
        if not 0 < low < high:
            raise NoiseError(f"band {low} to {high} Hz is not a band")
        if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
            raise NoiseError(f"the spectrum ({frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz) "
                             f"does not cover {low:.3g} to {high:.3g} Hz")
    return frequencies, density


def integrate(frequencies, density, band):
    """Integral of a density over a band, taking it as a power law between points."""
    frequencies, density = checked_spectrum(frequencies, density, band)
    low, high = band
    log_f, log_d = np.log(frequencies), np.log(density)
    inside = (frequencies > low) & (frequencies < high)
    points = np.concatenate([[low], frequencies[inside], [high]])
    values = np.exp(np.interp(np.log(points), log_f, log_d))

    total = 0.0
    for f1, f2, d1, d2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        slope = np.log(d2 / d1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += d1 * f1 * np.log(f2 / f1)
        else:
            total += d1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def phase_rms(frequencies, ssb, band=BAND):
    """rms phase in radians from a single-sideband L(f) in 1/Hz."""
    return np.sqrt(2 * integrate(frequencies, ssb, band))


def jitter_rms(frequencies, ssb, f_out, band=BAND):
    if not f_out > 0:
        raise NoiseError(f"carrier {f_out} Hz must be positive")
    return phase_rms(frequencies, ssb, band) / (2 * np.pi * f_out)


def divided(ssb, division):
    """L(f) after an ideal divider, which moves every edge by exactly its input's time."""
    if division < 1:
        raise NoiseError(f"division {division} must be at least 1")
    return np.asarray(ssb, dtype=float) / division ** 2


def accumulated_jitter(frequencies, ssb, f_out, periods):
    """rms of the time taken by the given number of carrier periods, s.

    sigma^2(tau) = 8 / w0^2 * integral of L(f) sin^2(pi f tau) df, with L single-sideband.
    """
    frequencies, ssb = checked_spectrum(frequencies, ssb)
    tau = np.asarray(periods, dtype=float)[..., None] / f_out
    log_f = np.log(frequencies)
    integrand = ssb * np.sin(np.pi * frequencies * tau) ** 2 * frequencies
    variance = 8 / (2 * np.pi * f_out) ** 2 * np.trapezoid(integrand, log_f, axis=-1)
    return np.sqrt(variance)


def decibels(ssb):
    return 10 * np.log10(ssb)


# LOOP SHAPING

def transfers(parameters, mode, frequencies, end=0):
    """Transfers to the output's timing from: the free-running ring's timing (ring), the pulse's
    timing (pulse) and ref_pfd's timing (reference).

    The loop acts once a reference cycle, but every output edge counts. The edge j ring periods
    after a comparison carries that comparison's error plus what the free ring has run since, so
    ring noise reaches it through H + exp(j w j T_out) - 1, and ring is the rms of that over the
    N edges of the cycle. The others hold from one comparison to the next."""
    matrix = model.cycle_matrix(parameters, mode, end)
    keep = 1 - (parameters.beta if mode == "inject" else 0.0)
    error = np.eye(matrix.shape[0])[0]
    pumps = matrix[:, 0] - keep * error
    inputs = np.stack([keep * error, (1 - keep) * error, -pumps], axis=1)
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * np.pi * frequencies
    z = np.exp(1j * omega * parameters.t_reference)
    states = matrix.shape[0]
    solved = np.linalg.solve(z[:, None, None] * np.eye(states) - matrix, np.broadcast_to(inputs, (z.size, states, 3)))
    comparison = solved[:, 0, 0] * (z - 1)     # the ring's input is its timing's change over the cycle ahead
    edges = np.arange(parameters.ratio) / parameters.f_target
    every = comparison[:, None] + np.exp(1j * omega[:, None] * edges) - 1
    return {"ring": np.sqrt(np.mean(abs(every) ** 2, axis=1)), "ring_comparison": comparison,
            "pulse": solved[:, 0, 1], "reference": solved[:, 0, 2]}


def control_to_timing(parameters, frequencies, density_v, gain_hz_per_v):
    """Timing density of the free-running ring (s^2/Hz) from a control voltage's density (V^2/Hz)."""
    frequencies = np.asarray(frequencies, dtype=float)
    return gain_hz_per_v ** 2 * np.asarray(density_v) / ((2 * np.pi * frequencies) ** 2 * parameters.f_target ** 2)


def ssb_to_timing(ssb, f_out):
    return 2 * np.asarray(ssb) / (2 * np.pi * f_out) ** 2


def timing_to_ssb(timing, f_out):
    return (2 * np.pi * f_out) ** 2 * np.asarray(timing) / 2


def output_noise(parameters, mode, frequencies, sources, end=0):
    """Output L(f) of each source. sources maps a name to (input, timing density in s^2/Hz),
    the input being ring, pulse or reference."""
    shaping = transfers(parameters, mode, frequencies, end)
    found = {}
    for name, (entry, timing) in sources.items():
        if entry not in shaping:
            raise NoiseError(f"source {name} enters at {entry!r}, not ring, pulse or reference")
        found[name] = timing_to_ssb(abs(shaping[entry]) ** 2 * np.asarray(timing), parameters.f_target)
    return found


# SPECTRA

def read_table(path):
    """Header, in lower case, and rows of a wrdata file of a .noise run, whose first column is frequency."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: cannot be read ({error})") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise NoiseError(f"{path}: holds no spectrum")
    header = [word.lower() for word in rows[0]]
    if header[0] != "frequency":
        raise NoiseError(f"{path}: the first column is {rows[0][0]}, not frequency")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise NoiseError(f"{path}: rows do not match the header")
    return header, data


def read_spectrum(path, name):
    """Frequency and one vector from a wrdata file of a .noise run."""
    header, data = read_table(path)
    if name.lower() not in header:
        raise NoiseError(f"{path}: header {' '.join(header)} lacks {name}")
    frequencies, values = checked_spectrum(data[:, 0], data[:, header.index(name.lower())])
    return frequencies, values


def read_columns(path):
    """Frequency and every named column of a wrdata file of a .noise run with its contributions.
    A contribution can be zero, so columns need only be finite and not negative."""
    header, data = read_table(path)
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise NoiseError(f"{path}: holds a value that is negative or not finite")
    frequencies = data[:, 0]
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"{path}: frequencies must be positive and rising")
    return frequencies, {name: data[:, index] for index, name in enumerate(header) if index}


def referred(columns, names):
    """Summed density (V^2/Hz) of the named contributions, referred to the run's input by the ratio
    of its input to its output noise."""
    if not names:
        raise NoiseError("no contribution is named")
    missing = [name for name in list(names) + ["inoise_spectrum", "onoise_spectrum"] if name not in columns]
    if missing:
        raise NoiseError(f"the noise run has no column {missing}")
    output = columns["onoise_spectrum"]
    if np.any(output <= 0):
        raise NoiseError("the total output noise is zero at some frequency")
    return sum(columns[name] ** 2 for name in names) * (columns["inoise_spectrum"] / output) ** 2
