"""Agreement of the model's phase-step response with the transistor run's."""
import numpy as np

from model.loop import ModelError

# fewest reference cycles a response must hold
MIN_CYCLES = 20

# final VCTRL, the mean of this share of the last cycles
FINAL_SHARE = 0.1

# a run whose VCTRL moves less than this has no step response to compare
LEAST_PEAK = 10e-6


def _arrays(response, label):
    if not isinstance(response, dict):
        raise ModelError(f"the {label} response is not a table of arrays")
    arrays = {}
    for key in ("ref_time", "error", "vctrl"):
        if key not in response:
            raise ModelError(f"the {label} response has no {key}")
        try:
            values = np.asarray(response[key], dtype=float)
        except (TypeError, ValueError) as error:
            raise ModelError(f"the {label} {key} is not numeric: {error}") from error
        if values.ndim != 1:
            raise ModelError(f"the {label} {key} is not one value a cycle")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"the {label} {key} has a value that is not finite")
        arrays[key] = values
    lengths = {values.size for values in arrays.values()}
    if len(lengths) != 1:
        raise ModelError(f"the {label} arrays differ in length")
    if lengths.pop() < MIN_CYCLES:
        raise ModelError(f"the {label} response has fewer than {MIN_CYCLES} cycles")
    if np.any(np.diff(arrays["ref_time"]) <= 0):
        raise ModelError(f"the {label} REF times do not rise")
    return arrays


def vctrl_peak(vctrl):
    """Largest excursion of the per-cycle VCTRL from its final value."""
    tail = max(1, int(round(FINAL_SHARE * vctrl.size)))
    final = vctrl[-tail:].mean()
    return float(np.max(np.abs(vctrl - final)))


def first_zero_crossing(ref_time, error):
    """Time after the first REF edge at which the error first changes sign."""
    sign = np.sign(error[0])
    if sign == 0:
        raise ModelError("the error starts at zero, so it has no first crossing")
    changed = np.nonzero(np.sign(error) != sign)[0]
    if changed.size == 0:
        raise ModelError("the error never crosses zero")
    k = changed[0]
    if error[k] == 0:
        return float(ref_time[k] - ref_time[0])
    fraction = error[k - 1] / (error[k - 1] - error[k])
    crossing = ref_time[k - 1] + fraction * (ref_time[k] - ref_time[k - 1])
    return float(crossing - ref_time[0])


def model_error_pct(run, model):
    """Larger relative error of model against run in VCTRL peak and first zero crossing."""
    run, model = _arrays(run, "run"), _arrays(model, "model")
    expected = vctrl_peak(run["vctrl"])
    if expected < LEAST_PEAK:
        raise ModelError(f"the run's VCTRL moves only {expected * 1e3:.4f} mV")
    peak = abs(vctrl_peak(model["vctrl"]) - expected) / expected
    expected = first_zero_crossing(run["ref_time"], run["error"])
    crossing = abs(first_zero_crossing(model["ref_time"], model["error"]) - expected) / expected
    return 100 * max(peak, crossing)
