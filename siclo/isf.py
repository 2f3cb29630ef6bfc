import json
from pathlib import Path

import numpy as np


class IsfError(Exception):
    pass


def checked_isf(phases, isf):
    phases = np.asarray(phases, dtype=float)
    isf = np.asarray(isf, dtype=float)
    if phases.ndim != 1 or phases.shape != isf.shape or phases.size < 8:
        raise IsfError("an ISF needs at least 8 phases with one value each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(isf))):
        raise IsfError("the ISF holds a value that is not finite")
    if np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 2 * np.pi:
        raise IsfError("phases must rise within one cycle, 0 to 2 pi")
    return phases, isf


def periodic_mean(phases, values):
    """Mean over one cycle, with the samples taken as a periodic piecewise-linear curve."""
    closed_phases = np.concatenate([phases, [phases[0] + 2 * np.pi]])
    closed_values = np.concatenate([values, [values[0]]])
    span = closed_phases[-1] - closed_phases[0]
    return np.trapezoid(closed_values, closed_phases) / span


def terms(phases, isf):
    """DC and rms terms of an ISF, the rms taken over the whole curve as in Parseval's sum."""
    phases, isf = checked_isf(phases, isf)
    return periodic_mean(phases, isf), np.sqrt(periodic_mean(phases, isf ** 2))


def flicker_corner(device_corner, gamma_dc, gamma_rms):
    """1/f^3 corner of the phase noise from the device's 1/f corner, A General Theory of
    Phase Noise in Electrical Oscillators, Eq. (24)."""
    if not device_corner > 0 or not gamma_rms > 0:
        raise IsfError("the device corner and the ISF's rms term must be positive")
    return device_corner * (gamma_dc / gamma_rms) ** 2


def phase_shift(before, after, period):
    """Phase advance in radians of a waveform whose crossings moved from before to after.
    An earlier crossing is an advance."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != after.shape or before.size == 0:
        raise IsfError("crossings before and after a kick must pair up")
    if not period > 0:
        raise IsfError(f"period {period} must be positive")
    return 2 * np.pi * np.mean(before - after) / period


def from_kicks(kick_phases, advances, charge, q_max):
    """ISF samples, sorted by phase, from the phase advance of each small kick of charge."""
    kick_phases = np.mod(np.asarray(kick_phases, dtype=float), 2 * np.pi)
    advances = np.asarray(advances, dtype=float)
    if kick_phases.shape != advances.shape:
        raise IsfError("every kick needs its phase advance")
    if charge == 0 or not q_max > 0:
        raise IsfError("the kick's charge must be non-zero and q_max positive")
    order = np.argsort(kick_phases)
    return checked_isf(kick_phases[order], advances[order] * q_max / charge)


def ring_phase_noise(frequencies, phases, isf, q_max, white, flicker, nodes=1):
    """Single-sideband L(f) of a free-running oscillator from the ISF of one node and that node's
    noise current at points of the cycle: white (A^2/Hz) and flicker (A^2, the 1/f density at 1 Hz),
    each an array over the same phases. Eq. (21) gives the 1/f^2 part and Eq. (24) the 1/f^3 part of
    A General Theory of Phase Noise in Electrical Oscillators, with the noise's cyclostationary
    envelope folded into the ISF."""
    phases, isf = checked_isf(phases, isf)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != isf.shape or flicker.shape != isf.shape:
        raise IsfError("white and flicker densities must be given at every phase of the ISF")
    if np.any(white < 0) or np.any(flicker < 0) or not q_max > 0:
        raise IsfError("densities must not be negative and q_max must be positive")
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * np.pi * frequencies
    white_term = periodic_mean(phases, isf ** 2 * white)
    flicker_term = periodic_mean(phases, isf * np.sqrt(flicker)) ** 2 / frequencies
    return nodes * (white_term + flicker_term) / (2 * q_max ** 2 * omega ** 2)


def save(path, phases, isf, q_max, extra=None):
    gamma_dc, gamma_rms = terms(phases, isf)
    record = {"phases_rad": list(map(float, phases)), "isf": list(map(float, isf)),
              "q_max_c": float(q_max), "gamma_dc": float(gamma_dc), "gamma_rms": float(gamma_rms)}
    record.update(extra or {})
    Path(path).write_text(json.dumps(record, indent=2) + "\n")
    return record


def load(path):
    try:
        record = json.loads(Path(path).read_text())
        phases, isf = checked_isf(record["phases_rad"], record["isf"])
        q_max = float(record["q_max_c"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise IsfError(f"{path}: not an ISF record ({error})") from None
    return phases, isf, q_max, record
