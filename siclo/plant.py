import numpy as np

from siclo import model
from siclo.model import Controls, LoopState, ModelError

METASTABLE_NEW = 0.5           # chance that a flop sampling fb's edge resolves to the new count


def resolves_new(generator, chance=METASTABLE_NEW):
    """Whether a first synchroniser flop that samples on fb's edge resolves to the new count."""
    if not 0 <= chance <= 1:
        raise ModelError(f"chance {chance} is not 0 to 1")
    return bool(generator.random() < chance)


class Plant:
    def __init__(self, parameters, seed=1):
        self.parameters = parameters
        generator = np.random.default_rng(seed)
        # The fb divider powers up at an unknown phase against the reference
        self.state = LoopState(vi=parameters.vmid, theta=-generator.uniform(0.0, 1.0))
        self.state.count = 0.0
        self.controls = Controls()
        self.cycles = 0
        self.generator = generator

    def cycle(self, band, trim, ratio_code, inj_en, cp_en, cpi_hold, vi_rst, drift_rst, icp_i, icp_p, prop_cut,
              copy_track):
        """One reference cycle with these controls held through it: the fb edges counted
        in it and the drift comparator's decision at its end (1 = the pulse lands late)."""
        if not 0 <= band < model.BANDS:
            raise ModelError(f"band {band} is not 0 to 7")
        if not 0 <= trim < model.TRIM_CODES:
            raise ModelError(f"trim {trim} is not 0 to 15")
        ratio = model.ratio_of(ratio_code)
        self.controls = Controls(band=band, trim=trim, ratio=ratio, inj_en=bool(inj_en), cp_en=bool(cp_en),
                                 cpi_hold=bool(cpi_hold), vi_rst=bool(vi_rst), drift_rst=bool(drift_rst),
                                 prop_cut=bool(prop_cut), copy_track=bool(copy_track),
                                 scale_int=model.pump_scale(icp_i), scale_prop=model.pump_scale(icp_p))
        edges = model.advance(self.parameters, self.controls, self.state)
        self.cycles += 1
        return edges, int(self.state.sense > 0)

    def resolves_new(self):
        return resolves_new(self.generator)

    def step_frequency(self, fraction):
        self.state.step = (1 + self.state.step) * (1 + fraction) - 1

    @property
    def vi(self):
        return self.state.vi

    @property
    def phase_error(self):
        return self.state.error

    @property
    def f_out(self):
        return model.ring_now(self.parameters, self.controls, self.state)
