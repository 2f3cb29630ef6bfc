import numpy as np

from siclo import measure
from siclo.decks import F_REFERENCE, RATIO, STEP, T_REFERENCE
from siclo.presets import CalibrationError
from siclo.transistor import UNMOVED_CYCLES


DECAY_CYCLES = 4               # cycles after the step that the effective beta is fitted over


# COMPARISON WITH THE MODEL

def model_step(parameters, mode, errors, starts, step=STEP, unmoved=UNMOVED_CYCLES, trim=None, band=None):
    """The model beside the transistor run from the comparison where the reference moves.

    The first comparison is disturbed and left out. The unmoved comparisons after it give the
    run's error and frequency offset through the model's own cycle map, started from vi and vp's
    residual read before the first of them (starts["fit"]). The model then restarts at the step
    from the error that the fitted map reads there with the reference unmoved, with vi and vp's
    residual read before the step (starts["step"]) and the fitted offset. It also runs once with
    the reference unmoved, the baseline that the first-cycle correction and the effective beta
    are read against."""
    from siclo import model

    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or unmoved < 4 or errors.size < unmoved + DECAY_CYCLES + 1:
        raise measure.MeasurementError(f"{errors.size} cycles with {unmoved} unmoved are too few for a comparison")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("a phase error record contains NaN or inf")
    fit, moved = starts["fit"], starts["step"]

    # Rest fit over the unmoved cycles after the first
    first, offset, misfit = model.fit_rest(parameters, mode, errors[1:unmoved], fit["vi_offset"], fit["residual"],
                                           trim, band)
    followed = model.step_from_state(parameters, mode, first, fit["vi_offset"], fit["residual"], 0.0, unmoved,
                                     trim, band, offset)
    start = followed[-1]

    # Step and baseline from the state before the step
    measured = errors[unmoved:]
    run = (parameters, mode, start, moved["vi_offset"], moved["residual"])
    modelled = model.step_from_state(*run, step, measured.size, trim, band, offset)
    baseline = model.step_from_state(*run, 0.0, measured.size, trim, band, offset)
    return {"measured": measured, "modelled": modelled, "baseline": baseline,
            "step_error_pct": step_error_pct(measured, modelled, step),
            "start_error": start, "rest_drift": -offset * T_REFERENCE, "rest_misfit": misfit,
            "first_correction_pct": first_correction_pct(measured, baseline, step),
            "model_first_correction_pct": first_correction_pct(modelled, baseline, step),
            "effective_beta": effective_beta(measured, baseline, step),
            "model_effective_beta": effective_beta(modelled, baseline, step)}


def checked_records(*records):
    arrays = [np.asarray(record, dtype=float) for record in records]
    if any(array.ndim != 1 or array.size == 0 for array in arrays):
        raise measure.MeasurementError("the comparison needs non-empty one-dimensional records")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise measure.MeasurementError("a phase error record contains NaN or inf")
    return arrays


def checked_step(step):
    if not (np.isfinite(step) and step > 0):
        raise measure.MeasurementError(f"a reference step of {step} s gives no scale")
    return float(step)


def step_error_pct(transistor, model, step=STEP):
    """100 max |e_transistor(k) - e_model(k)| / step over the cycles both records hold."""
    transistor, model = checked_records(transistor, model)
    cycles = min(transistor.size, model.size)
    return float(100 * np.max(np.abs(transistor[:cycles] - model[:cycles])) / checked_step(step))


def first_correction_pct(errors, baseline, step=STEP):
    """Share of the step removed one reference cycle after the comparison where it arrived, against
    the same comparison of the unmoved baseline."""
    errors, baseline = checked_records(errors, baseline)
    if min(errors.size, baseline.size) < 2:
        raise measure.MeasurementError("the first-cycle correction needs two comparisons from the step on")
    return float(100 * (1 + (errors[1] - baseline[1]) / checked_step(step)))


def effective_beta(errors, baseline, step=STEP, cycles=DECAY_CYCLES):
    """1 - r for the ratio r that best carries each deviation from the unmoved baseline to the next,
    from the step itself (the reference moved, nothing yet corrected) over the given cycles after it."""
    errors, baseline = checked_records(errors, baseline)
    if min(errors.size, baseline.size) < cycles:
        raise measure.MeasurementError(f"{min(errors.size, baseline.size)} comparisons from the step are too few "
                                       f"for a decay over {cycles}")
    deviation = np.concatenate([[-checked_step(step)], errors[:cycles] - baseline[:cycles]])
    ratio = np.dot(deviation[:-1], deviation[1:]) / np.dot(deviation[:-1], deviation[:-1])
    return float(1 - ratio)


def model_start(state, vi_start, vp_rest):
    """The model's start from the transistor run's state before a comparison: vi against the run's
    starting vi, which is its equilibrium, and vp's residual against vmid and vp's own rest."""
    values = np.array([state["vi"], state["vp"], state["vmid"], vi_start, vp_rest], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"the start state {values} is not finite")
    return {"vi_offset": float(state["vi"] - vi_start), "residual": float(state["vp"] - state["vmid"] - vp_rest)}


def model_parameters(band, band_frequencies, core_scale, kv_vi, kv_vp, vmid, pump_zero, loop, **injection):
    """LoopParameters from this bench's presets. band_frequencies holds the oscillator deck's
    frequency at vmid for every band it ran, and core_scale turns them into the whole core's.
    Bands that did not run are placed 1.12 times apart from the nearest one that did. kv_vi and
    kv_vp each hold the gain measured at vmid - window and at vmid + window. loop holds the
    pump currents at the operating point (i_int, boost, i_prop), cp_prop's cut ratio (prop_cut),
    R_P, C_P and C_I as measured.
    beta, the trim and the sensor are passed by name when injection takes part."""
    from siclo import model

    if band not in band_frequencies:
        raise CalibrationError(f"band {band} has no measured frequency")
    for name, pair in (("vi", kv_vi), ("vp", kv_vp)):
        if np.ndim(pair) != 1 or len(pair) != 2:
            raise CalibrationError(f"K_V on {name} needs a value at each window end, not {pair}")
    measured = {key: value * core_scale for key, value in band_frequencies.items()}
    frequencies = []
    for other in range(8):
        nearest = min(measured, key=lambda key: abs(key - other))
        frequencies.append(measured[nearest] * 1.12 ** (other - nearest))
    parameters = model.LoopParameters(f_reference=F_REFERENCE, ratio=RATIO, band_frequencies=tuple(frequencies),
                                      kv_vi=tuple(kv_vi), kv_vp=tuple(kv_vp), vmid=vmid, pump_zero=pump_zero,
                                      i_int=loop["i_int"], boost=loop["boost"], i_prop=loop["i_prop"],
                                      prop_cut=loop["prop_cut"], r_p=loop["r_p"], c_p=loop["c_p"], c_i=loop["c_i"],
                                      **injection)
    # Two bands can lie equally near the target (bands 4 and 5 at ss, 29.4 MHz either side), so the
    # bench's own band is accepted when it is as near as the model's choice, and the model runs in it
    nearest = model.nearest_band(parameters)
    distance = [abs(frequency - parameters.f_target) for frequency in parameters.band_frequencies]
    if distance[band] > distance[nearest] + 1e-3 * parameters.f_target:
        raise CalibrationError(f"the model's nearest band is {nearest}, the bench's {band}")
    return parameters


def report_comparison(bench, parameters, mode, errors, starts, trim=None, band=None):
    """Prints step_error_pct, the first cycle's correction and the effective beta, transistor and
    model side by side, and writes the step response, or prints why the figures are missing.
    Returns the comparison, or None."""
    from siclo import model

    try:
        found = model_step(parameters, mode, errors, starts, trim=trim, band=band)
    except (model.ModelError, measure.MeasurementError) as error:
        print(f"note: no step_error_pct, because the model could not follow the transistor run: {error}")
        return None
    cycles = np.arange(UNMOVED_CYCLES, UNMOVED_CYCLES + found["measured"].size)
    np.savetxt(bench.folder / "step_response.txt",
               np.column_stack([cycles, found["measured"] * 1e12, found["modelled"] * 1e12,
                                found["baseline"] * 1e12]),
               fmt=["%d", "%.3f", "%.3f", "%.3f"],
               header="reference cycle, phase error of the transistor run, of the model, and of the model "
                      "with the reference unmoved, ps")
    print(f"model_start_error_ps = {found['start_error'] * 1e12:.2f}")
    print(f"rest_drift_ps = {found['rest_drift'] * 1e12:.2f}")
    print(f"rest_fit_misfit_ps = {found['rest_misfit'] * 1e12:.2f}")
    print(f"step_error_pct = {found['step_error_pct']:.1f}")
    print(f"first_correction_pct = {found['first_correction_pct']:.1f}")
    print(f"model_first_correction_pct = {found['model_first_correction_pct']:.1f}")
    print(f"model_slow_mode_cycles = {model.slow_time_constant(parameters, mode):.1f}")
    return found
