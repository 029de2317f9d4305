#!/usr/bin/env python3
"""Draw doc/phase_noise.png from the phase_noise.csv of a jitter bench run folder.

    python3 doc/phase_noise.py build/signoff/voltquietclock.sim.jitter/spec/jitter/typ
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent

SOURCES = ["tank", "pump", "resistor", "vddq", "bias", "gate", "reference", "dividers"]


def read(folder):
    path = pathlib.Path(folder) / "phase_noise.csv"
    if not path.is_file():
        raise SystemExit(f"no {path}")
    data = np.genfromtxt(path, delimiter=",", names=True)
    needed = ["frequency_hz", "tank_free_dbc", "total_dbc"] + [f"{s}_dbc" for s in SOURCES]
    missing = [n for n in needed if n not in data.dtype.names]
    if missing or data.size < 2:
        raise SystemExit(f"{path}: missing columns {missing}")
    if not all(np.all(np.isfinite(data[n])) for n in needed):
        raise SystemExit(f"{path}: non-finite values")
    return data


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    data = read(sys.argv[1])
    f = data["frequency_hz"]
    fig, axis = plt.subplots(figsize=(6.4, 4.0))

    # free-running tank, referred to the core clock
    axis.semilogx(f, data["tank_free_dbc"] - 20 * np.log10(4), color="0.6", linestyle="--",
                  label="tank free-running")
    colours = plt.cm.tab10(np.arange(len(SOURCES)))
    for colour, source in zip(colours, SOURCES):
        axis.semilogx(f, data[f"{source}_dbc"], color=colour, linewidth=1, label=source)
    axis.semilogx(f, data["total_dbc"], color="black", linewidth=2, label="total")

    axis.set_xlim(f[0], f[-1])
    top = np.max(data["total_dbc"])
    axis.set_ylim(top - 90, top + 10)
    axis.set_xlabel("offset from 600 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Core-clock phase noise at typ (estimate)", fontsize=10)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    fig.tight_layout()
    out = HERE / "phase_noise.png"
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
