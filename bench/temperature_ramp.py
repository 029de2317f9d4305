"""The model's temperature ramp in lock: the core clock against the ideal clock while the tank drifts."""
import collections
import math
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
for _path in (str(HERE.parent), str(HERE)):
    if _path not in sys.path:
        sys.path.insert(0, _path)

import measure  # noqa: E402
from model.drift import RoundTrip, TankDrift  # noqa: E402
from model.loop import Loop, LoopParameters  # noqa: E402

REFERENCES = (97.5e6, 100e6, 102.5e6)

# The drift rows hold the VCTRL needed at the other temperature end within this of the landing,
# so the tank moves by the landing's gain times this from -40 to 125 C.
DRIFT_BOUND = 0.03

# -40 to 125 C and back, each way faster than any die heats or cools
RAMP_TIME = 100e-6

# from the lock voltage with no phase error to the pump's static offset
SETTLE_CYCLES = 500

# the logic's loss-of-lock rules, in reference cycles and counts
FAULT_SPAN = 16
LOSS_FAULTS = 4
COUNT_WINDOW = 128
COUNT_PERIOD = 135
LOSS_ERROR = 3


class RampError(RuntimeError):
    pass


def core_clock_error(cnt_edges, window, params, f_ref):
    """Peak-to-peak error (s) of the core clock against the ideal clock over window, mean removed.

    CNT is the tank over 8 and the core clock the tank over 4, so each CNT edge is every second
    core-clock edge, and the ideal clock's period is the reference's over 6.
    """
    period = params.cnt_ratio / (params.n * f_ref)
    try:
        return measure.interval_error_pp(cnt_edges, window, period)
    except measure.MeasureError as error:
        raise RampError(f"core clock at {f_ref / 1e6:g} MHz: {error}") from error


class LockWatch:
    """The logic's loss of lock applied to the model's LDET and CNT, one reference cycle at a time."""

    def __init__(self, params):
        self.nominal = COUNT_WINDOW * params.n // params.cnt_ratio
        self.faults = collections.deque(maxlen=FAULT_SPAN)
        self.window_edges = []
        self.cycle = 0
        self.most_faults = 0
        self.worst_count = 0
        self.lost = False

    def see(self, cycle):
        self.faults.append(bool(cycle.ldet))
        self.most_faults = max(self.most_faults, sum(self.faults))
        if self.most_faults >= LOSS_FAULTS:
            self.lost = True
        if not math.isfinite(cycle.error):
            self.lost = True

        phase = self.cycle % COUNT_PERIOD
        if phase < COUNT_WINDOW:
            self.window_edges.extend(cycle.cnt_edges)
        if phase == COUNT_WINDOW - 1:
            error = len(self.window_edges) - self.nominal
            self.worst_count = max(self.worst_count, abs(error))
            if abs(error) >= LOSS_ERROR:
                self.lost = True
            self.window_edges = []
        self.cycle += 1


def picked_band(params, f_ref):
    """The band whose frequency at VMID is nearest the target, as the search keeps it."""
    target = params.n * f_ref
    return min(params.bands, key=lambda code: abs(params.frequency(code, params.vmid) - target))


def ramp_at(params, f_ref, band=None, seed=None):
    """One reference: locked at -40 C with the band held, then the tank falls by the drift bound
    as the die heats to 125 C over RAMP_TIME and rises again as it cools back over as long."""
    band = picked_band(params, f_ref) if band is None else band
    landing = params.lock_voltage(band, params.n * f_ref)
    drop = params.gain(band, landing) * DRIFT_BOUND
    loop = Loop(params, f_ref, band, landing, seed=seed)
    drift = TankDrift(loop)
    for _ in range(SETTLE_CYCLES):
        loop.advance()

    start = loop.next_ref
    drift.ramp = RoundTrip(start, RAMP_TIME, -drop)
    watch = LockWatch(params)
    edges, lowest, highest = [], math.inf, -math.inf
    for _ in range(math.ceil(2 * RAMP_TIME * f_ref)):
        drift.before_edge()
        cycle = loop.advance()
        watch.see(cycle)
        edges.extend(cycle.cnt_edges)
        lowest, highest = min(lowest, cycle.vctrl), max(highest, cycle.vctrl)
    stop = start + 2 * RAMP_TIME
    return {"f_ref": f_ref, "band": band, "landing_v": landing, "drop_hz": drop,
            "error_ps": core_clock_error(edges, (start, stop), params, f_ref) * 1e12,
            "vctrl_low_v": lowest, "vctrl_high_v": highest,
            "ldet_faults": watch.most_faults, "count_error": watch.worst_count,
            "lock_lost": watch.lost}


def ramp_error(params, references=REFERENCES, bands=None):
    """The ramp at each reference; returns the worst error (ps) and each reference's figures.

    params is a LoopParameters or the path of a parameter file (the model bench's fit at its
    corner, or the nominal table). bands maps a reference to the band the search picked there.
    A loss of lock by the logic's rules at any reference fails the figure.
    """
    if not isinstance(params, LoopParameters):
        params = LoopParameters.from_json(pathlib.Path(params).read_text())
    if not references:
        raise RampError("no reference frequency to ramp at")
    started = time.process_time()
    runs = [ramp_at(params, f_ref, (bands or {}).get(f_ref)) for f_ref in references]
    lost = [run for run in runs if run["lock_lost"]]
    if lost:
        raise RampError("lock lost during the ramp at " + ", ".join(
            f"{run['f_ref'] / 1e6:g} MHz ({run['ldet_faults']} LDET faults in {FAULT_SPAN} cycles, "
            f"count off by {run['count_error']})" for run in lost))
    return {"ramp_error_ps": max(run["error_ps"] for run in runs), "runs": runs,
            "cpu_s": time.process_time() - started}


def print_figures(result):
    """Figure lines of ramp_error's result, each reference's and the worst."""
    for run in result["runs"]:
        name = f"{run['f_ref'] / 1e6:g}".replace(".", "p")
        print(f"ramp_error_{name}_ps = {run['error_ps']:.3f}")
        print(f"ramp_band_{name} = {run['band']}")
        print(f"ramp_vctrl_low_{name}_v = {run['vctrl_low_v']:.4f}")
        print(f"ramp_vctrl_high_{name}_v = {run['vctrl_high_v']:.4f}")
        print(f"ramp_ldet_faults_{name} = {run['ldet_faults']}")
        print(f"ramp_count_error_{name} = {run['count_error']}")
    print(f"ramp_error_ps = {result['ramp_error_ps']:.3f}")
    print(f"ramp_cpu_s = {result['cpu_s']:.1f}")


def main():
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="loop parameters (JSON)")
    args = parser.parse_args()
    try:
        result = ramp_error(args.params)
    except (RampError, ValueError, OSError) as error:
        sys.exit(f"ramp: {error}")
    print_figures(result)

if __name__ == "__main__":
    main()
