"""Sampled z-domain model of the quefrac loop."""

from .analysis import closed_loop, continuous_loop, frac_spur_dbc, open_loop, pattern_jitter_s, step_response
from .loop import Accumulator, Controls, Loop, ModelError
from .params import Params, ParamsError

__all__ = ["Accumulator", "Controls", "Loop", "ModelError", "Params", "ParamsError", "closed_loop", "continuous_loop",
           "frac_spur_dbc", "open_loop", "pattern_jitter_s", "step_response"]
