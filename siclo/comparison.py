import numpy as np

from siclo import measure
from siclo.decks import F_REFERENCE, RATIO, STEP
from siclo.presets import CalibrationError
from siclo.transistor import UNMOVED_CYCLES


# COMPARISON WITH THE MODEL

def model_step(parameters, mode, errors, state, step=STEP, unmoved=UNMOVED_CYCLES, trim=None, band=None):
    """The model from the comparison where the reference moves, started from the transistor run's
    state there: the error before the step (the last unmoved comparison), vi less the run's own
    starting vi, which is its equilibrium, and vp's residual. Returns the transistor's errors from
    that comparison on, the model's, and the step error."""
    from siclo import model

    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < unmoved + 2 or unmoved < 1:
        raise measure.MeasurementError(f"{errors.size} cycles are too few for a comparison from cycle {unmoved}")
    measured = errors[unmoved:]
    modelled = model.step_from_state(parameters, mode, errors[unmoved - 1], state["vi_offset"], state["residual"],
                                     step, measured.size, trim, band)
    return measured, modelled, step_error_pct(measured, modelled)


def step_error_pct(transistor, model):
    """100 max |e_transistor(k) - e_model(k)| / |e(0)| over the cycles both records hold, with e(0)
    the transistor loop's first error."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or model.ndim != 1 or transistor.size == 0 or model.size == 0:
        raise measure.MeasurementError("step_error_pct needs two non-empty one-dimensional records")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise measure.MeasurementError("a phase error record contains NaN or inf")
    if transistor[0] == 0:
        raise measure.MeasurementError("the start error is zero, so the step error has no scale")
    cycles = min(transistor.size, model.size)
    return float(100 * np.max(np.abs(transistor[:cycles] - model[:cycles])) / abs(transistor[0]))


def model_start(state, vi_start, vp_rest):
    """The model's start from the transistor run's state before the step: vi against the run's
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
    pump currents at the operating point (i_int, boost, i_prop), R_P, C_P and C_I as measured.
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
                                      r_p=loop["r_p"], c_p=loop["c_p"], c_i=loop["c_i"], **injection)
    # Two bands can lie equally near the target (bands 4 and 5 at ss, 29.4 MHz either side), so the
    # bench's own band is accepted when it is as near as the model's choice, and the model runs in it
    nearest = model.nearest_band(parameters)
    distance = [abs(frequency - parameters.f_target) for frequency in parameters.band_frequencies]
    if distance[band] > distance[nearest] + 1e-3 * parameters.f_target:
        raise CalibrationError(f"the model's nearest band is {nearest}, the bench's {band}")
    return parameters


def report_comparison(bench, parameters, mode, errors, state, trim=None, band=None):
    """Prints step_error_pct and writes the step response, or prints why the figure is missing.
    Returns whether it was printed."""
    from siclo import model

    try:
        measured, modelled, step_error = model_step(parameters, mode, errors, state, trim=trim, band=band)
    except (model.ModelError, measure.MeasurementError) as error:
        print(f"note: no step_error_pct, because the model could not follow the transistor run: {error}")
        return False
    cycles = np.arange(UNMOVED_CYCLES, UNMOVED_CYCLES + measured.size)
    np.savetxt(bench.folder / "step_response.txt", np.column_stack([cycles, measured * 1e12, modelled * 1e12]),
               fmt=["%d", "%.3f", "%.3f"],
               header="reference cycle, phase error of the transistor run and of the model, ps")
    print(f"step_error_pct = {step_error:.1f}")
    print(f"model_slow_mode_cycles = {model.slow_time_constant(parameters, mode):.1f}")
    return True
