"""Model parameters from the block benches"""

import json
import math
from pathlib import Path

import numpy as np

from model import logic

NOISE_KEYS = ("f_osc_hz", "dco_thermal_c2", "dco_flicker_c3", "current_thermal_c2", "current_flicker_c3")
SCALAR_KEYS = ("f_ref_hz", "dac_tau_up_s", "dac_tau_down_s", "divider_delay_s", "release_error_cycles",
               "detector_offset_s", "detector_noise_s", "ref_jitter_s")


class ParameterError(ValueError):
    """A parameter set that is incomplete or out of its physical range."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    check(params)
    return params


def number(params, key, low=-math.inf, high=math.inf):
    if key not in params:
        raise ParameterError(f"parameter {key} is missing")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {key} = {value!r} is not a finite number")
    if not low <= value <= high:
        raise ParameterError(f"parameter {key} = {value!r} is outside {low:g} to {high:g}")
    return float(value)


def check(params):
    """Raise on a missing or implausible parameter."""
    if not isinstance(params, dict):
        raise ParameterError("parameters must be a mapping")
    number(params, "f_ref_hz", 1e6, 1e9)
    number(params, "dac_tau_up_s", -8e-9, 4e-9)
    number(params, "dac_tau_down_s", -8e-9, 4e-9)
    number(params, "divider_delay_s", 0, 3e-9)
    number(params, "release_error_cycles", -16, 16)
    number(params, "detector_offset_s", -50e-12, 50e-12)
    number(params, "detector_noise_s", 0, 50e-12)
    number(params, "ref_jitter_s", 0, 50e-12)
    if max(params["dac_tau_up_s"], params["dac_tau_down_s"]) >= 0.5 / params["f_ref_hz"]:
        raise ParameterError("a fine-step lag of half a reference period or more leaves no phase step "
                             "at the next decision")
    if params["divider_delay_s"] <= abs(params["detector_offset_s"]):
        raise ParameterError("the divider delay must exceed the detector offset")
    noise = params.get("noise")
    if not isinstance(noise, dict):
        raise ParameterError("parameter noise is missing")
    number(noise, "f_osc_hz", 1e9, 6e9)
    for key in NOISE_KEYS[1:]:
        number(noise, key, 0, 1e15)
    code_table(params)


def code_table(params):
    """Frequency of every search code 4*trim + band at every fine code, as a 60 by 1024 array."""
    codes = params.get("codes")
    if not isinstance(codes, dict):
        raise ParameterError("parameter codes is missing")
    count = logic.SEARCH_CODE_MAX + 1
    table = np.zeros((count, 1024))
    fine = np.arange(1024)
    for code in range(count):
        points = codes.get(str(code))
        if not isinstance(points, list) or len(points) < 2:
            raise ParameterError(f"code {code} has fewer than two points")
        try:
            pairs = sorted((int(point[0]), float(point[1])) for point in points)
        except (TypeError, ValueError, IndexError):
            raise ParameterError(f"code {code} has a garbled point") from None
        point_codes = np.array([pair[0] for pair in pairs])
        point_hz = np.array([pair[1] for pair in pairs])
        if point_codes[0] != 0 or point_codes[-1] != 1023 or np.any(np.diff(point_codes) <= 0):
            raise ParameterError(f"code {code} must have distinct points from fine code 0 to 1023")
        if not np.all(np.isfinite(point_hz)) or np.any(np.diff(point_hz) <= 0) or point_hz[0] < 1e8:
            raise ParameterError(f"code {code} frequency does not rise with the fine code")
        table[code] = np.interp(fine, point_codes, point_hz)
    extra = sorted(set(codes) - {str(code) for code in range(count)})
    if extra:
        raise ParameterError(f"codes {', '.join(extra)} lie outside 0 to {count - 1}")
    if np.any(np.diff(table[:, 512]) <= 0):
        raise ParameterError("the frequencies do not rise with the search code")
    return table


def scaled_noise(params, f_out):
    """DCO and current-path noise coefficients scaled to the output frequency."""
    noise = params["noise"]
    scale = (f_out / noise["f_osc_hz"]) ** 2
    return {key: noise[key] * scale for key in NOISE_KEYS[1:]}


def rho_e(params):
    """Up/down asymmetry of the proportional phase step from the unequal DAC settling.

    A step owes -delta_f * lag of phase, so by the next decision, half a period after the
    code moves, an up step has moved the phase by delta_f * (T/2 - up) and a down step by
    delta_f * (T/2 - down). The lags are signed, and a negative one enlarges its step.
    """
    period = 1 / params["f_ref_hz"]
    up, down = params["dac_tau_up_s"], params["dac_tau_down_s"]
    return (down - up) / (period - up - down)
