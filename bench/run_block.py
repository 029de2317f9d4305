#!/usr/bin/env python3
"""Run one block deck of bench/blocks at one corner, outside sign-off."""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "voltquietclock.limits.toml"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def corner_table():
    return {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner, seed=None):
    mos = "mos_" + corner["process"]
    res = "res_" + corner.get("res", "typ")
    cap = "cap_" + corner.get("cap", "typ")
    hbt = "hbt_" + corner.get("hbt", "typ")
    dio = "dio_" + {"tt": "tt", "ss": "ss", "ff": "ff"}.get(corner["process"], "tt")
    if seed is not None:
        mos, res, cap, hbt = (x + "_mismatch" for x in (mos, res, cap, hbt))
    lines = [
        f"* {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def cells(names):
    text = [(ROOT / "spice" / f"{name}.sp").read_text() for name in names]
    text.append(f".include {STDCELLS}\n")
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="deck name under bench/blocks, without .sp")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--cells", nargs="*", help="spice/ files the deck needs (default: the deck's name)")
    parser.add_argument("--out", default=None, help="run folder (default build/blocks/DECK/CORNER)")
    args = parser.parse_args()

    corner = corner_table()[args.corner]
    run = pathlib.Path(args.out or ROOT / "build" / "blocks" / args.deck / args.corner)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(spiceinit())
    (run / "header.spice").write_text(header(corner, args.seed))
    (run / "cells.spice").write_text(cells(args.cells or [args.deck]))
    deck = (ROOT / "bench" / "blocks" / f"{args.deck}.sp").read_text()
    (run / "deck.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True)
    (run / "deck.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "simulation(s) aborted" in result.stdout
    sys.stdout.write(result.stdout)
    if failed:
        sys.stderr.write(result.stderr)
        sys.exit(f"ngspice failed in {run}")


if __name__ == "__main__":
    main()
