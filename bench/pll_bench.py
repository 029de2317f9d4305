#!/usr/bin/env python3
"""voltquietclock command benches, one module a mode.

Under signoff the corner comes from $SIGNOFF_HEADER, the cells from
$SIGNOFF_NETLIST and the run folder from $SIGNOFF_DIR. Run by hand, --corner
and --out stand in for them.
"""
import argparse
import importlib
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402
import netlist  # noqa: E402
from common import BenchError, Setting  # noqa: E402

MODES = {"vco": "vco_bench", "loop": "loop_bench", "ripple": "ripple_bench",
         "ripple-2mhz": "ripple_bench", "pump": "pump_bench", "model": "model_bench",
         "duty": "duty_bench", "ldet": "ldet_bench", "jitter": "jitter_bench"}
MODES["stress"] = "stress_bench"
MODES["startup"] = "startup_bench"
MODES["coldstart"] = "coldstart_bench"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--corner", default="typ", help="run by hand: the corner")
    parser.add_argument("--seed", type=int, help="run by hand: a mismatch sample")
    parser.add_argument("--out", help="run by hand: the run folder")
    parser.add_argument("--behavioural", nargs="*", help="blocks to replace by their behavioural models")
    parser.add_argument("--schematic", nargs="*", help="blocks a bench needs that signoff does not give")
    args = parser.parse_args()
    start = time.monotonic()
    try:
        mode = importlib.import_module(MODES[args.mode])
        setting = Setting(args, mode.CELLS, mode.PARENTS)
        mode.run(setting, args)
        print(f"wall_s = {time.monotonic() - start:.0f}")
    except (BenchError, measure.MeasureError, netlist.NetlistError) as error:
        sys.exit(f"{args.mode}: {error}")


if __name__ == "__main__":
    main()
