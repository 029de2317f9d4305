#!/usr/bin/env python3
"""Make the datasheet plots from a sign-off run folder.

    python3 doc/plots.py build/signoff/voltquietclock/spec

writes doc/tuning.png (vco bench, every corner), doc/lock.png (loop bench at typ with the
model's replay of the same start) and doc/cold_start.png (model bench at typ: the logic in Icarus
against the model from EN to lock at 100 MHz).
"""
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bench"))
sys.path.insert(0, str(HERE.parent))
import common  # noqa: E402
import loop_bench  # noqa: E402
import vco_bench  # noqa: E402
from model.loop import LoopParameters, replay  # noqa: E402


def band_table(log):
    bands = {}
    for code, end, value in re.findall(r"^f_b(\d+)_(low|high)_ghz = (\S+)$", log.read_text(), re.M):
        bands.setdefault(int(code), {})[end] = float(value)
    if len(bands) != 16 or any(len(v) != 2 for v in bands.values()):
        raise SystemExit(f"{log}: incomplete band table")
    return bands


def tuning(spec, out):
    logs = sorted(spec.glob("vco/*/command.log"))
    if not logs:
        raise SystemExit(f"no vco runs under {spec}")
    corners = [log.parent.name for log in logs]
    fig, axes = plt.subplots(1, len(logs), figsize=(2.6 * len(logs), 3.6), sharey=True)
    for axis, corner, log in zip(np.atleast_1d(axes), corners, logs):
        for code, ends in band_table(log).items():
            axis.plot(vco_bench.WINDOW, [ends["low"], ends["high"]], color=plt.cm.viridis(code / 15))
        axis.axhspan(2.34, 2.46, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("VCTRL (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    np.atleast_1d(axes)[0].set_ylabel("tank frequency (GHz)", fontsize=8)
    fig.suptitle("Bands 0 (top) to 15 at the window ends, schematic, vco bench", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def lock(spec, out):
    folder = spec / "loop" / "typ"
    cycles = folder / "cycles.txt"
    if not cycles.is_file():
        raise SystemExit(f"no loop run at {folder}")
    band = int(cycles.read_text().split()[2])
    run = np.loadtxt(cycles)
    params = LoopParameters.from_json((folder / "loop_parameters.json").read_text())
    start = params.lock_voltage(band, common.N_DIV * common.F_REF)
    model = replay(params, common.F_REF, band, start, start, loop_bench.PHASE_ERROR, len(run))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(run[:, 0] * 1e6, run[:, 1] * 1e12, ".", markersize=2, label="settling run")
    top.plot(np.asarray(model["ref_time"]) * 1e6, np.asarray(model["error"]) * 1e12, "-",
             linewidth=0.8, label="model")
    top.axhspan(-25, 25, color="0.9", zorder=0)
    top.set_ylabel("FB after REF (ps)", fontsize=8)
    top.legend(fontsize=7)
    bottom.plot(run[:, 0] * 1e6, run[:, 2], ".", markersize=2)
    bottom.set_ylabel("VCTRL before REF (V)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
    fig.suptitle("Lock from a 250 ps phase error at typ, loop bench's settling run\n"
                 "(behavioural oscillator and dividers) and model", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def cold_start(spec, out):
    folder = spec / "coldstart" / "typ"
    trace = folder / "logic_fitted" / "figures" / "cold_start_100_trace.csv"
    if not trace.is_file():
        raise SystemExit(f"no cold start trace at {trace}")
    rows = np.genfromtxt(trace, delimiter=",", names=True)
    if rows.size < 100 or not np.all(np.isfinite(rows["vctrl_v"])):
        raise SystemExit(f"{trace}: short or garbled trace")
    params = LoopParameters.from_json((folder / "loop_parameters.json").read_text())
    time = rows["ref_time_us"]
    enabled = time[np.argmax(rows["hold"] > 0)] if np.any(rows["hold"] > 0) else time[0]
    tank = [params.frequency(int(b), v) / 1e9 for b, v in zip(rows["band"], rows["vctrl_v"])]
    fig, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    axes[0].plot(time, tank, linewidth=0.8)
    axes[0].axhline(common.N_DIV * common.F_REF / 1e9, color="0.6", linewidth=0.6)
    axes[0].set_ylabel("tank (GHz)", fontsize=8)
    axes[1].plot(time, rows["vctrl_v"], linewidth=0.8)
    axes[1].set_ylabel("VCTRL (V)", fontsize=8)
    axes[2].step(time, rows["band"], where="post", linewidth=0.8, label="band")
    axes[2].step(time, 16 * rows["locked"], where="post", linewidth=0.8, label="locked")
    axes[2].set_ylabel("band code", fontsize=8)
    axes[2].set_xlabel("time (us)", fontsize=8)
    axes[2].legend(fontsize=7, loc="center right")
    for axis in axes:
        axis.axvline(enabled, color="0.8", linewidth=0.6)
        axis.tick_params(labelsize=7)
    fig.suptitle("Cold start at 100 MHz, typ: the logic in Icarus against the model (coldstart bench)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plots.py SIGNOFF_SPEC_FOLDER")
    spec = pathlib.Path(sys.argv[1])
    tuning(spec, HERE / "tuning.png")
    lock(spec, HERE / "lock.png")
    cold_start(spec, HERE / "cold_start.png")


if __name__ == "__main__":
    main()
