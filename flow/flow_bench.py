#!/usr/bin/env python3
"""Flow bench: vqc_ctrl through the stock OpenROAD flow, then the routed block timed at the slow and the fast corner."""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import time

FLOW = pathlib.Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(FLOW))
import flow_reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402

DESIGN = "vqc_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# limits at about ten times a run here (2.5 to 3 minutes)
FLOW_TIMEOUT_S = 30 * 60
TIMING_TIMEOUT_S = 5 * 60


class BenchError(RuntimeError):
    pass


def run_folder(out):
    if out:
        folder = pathlib.Path(out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    base.mkdir(parents=True, exist_ok=True)
    return pathlib.Path(tempfile.mkdtemp(prefix="flow-", dir=base))


def run(command, log, timeout, what, env=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT,
                                    env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{what} ran past {timeout / 60:.0f} minutes, see {log}") from None
        except OSError as error:
            raise BenchError(f"{what} could not start: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{what} failed (exit {result.returncode}), see {log}")


def run_flow(folder):
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")

    # The stock makefile keeps whatever is up to date, so every run starts empty.
    for name in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / name, ignore_errors=True)
    run([str(FLOW / "run_flow.sh"), str(folder)], folder / "flow.log", FLOW_TIMEOUT_S, "the flow")

    results = folder / "results" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    needed = [results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise BenchError(f"the flow ended without {', '.join(missing)}")
    return results, logs


def time_corner(folder, results, corner):
    library = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    env = dict(os.environ, VQC_ODB=str(results / "6_final.odb"), VQC_SPEF=str(results / "6_final.spef"),
               VQC_LIB=str(library), VQC_SDC=str(FLOW / "vqc_ctrl.sdc"))
    log = folder / f"timing_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "timing.tcl")],
        log, TIMING_TIMEOUT_S, f"timing at {corner}", env)
    return log.read_text(errors="replace")


def figures(folder):
    results, logs = run_flow(folder)
    violations = flow_reports.route_violations((logs / "5_2_route.log").read_text(errors="replace"))

    setup, hold, reports = {}, {}, {}
    for corner in LIBERTY:
        text = time_corner(folder, results, corner)
        try:
            warnings = flow_reports.constraint_warnings(text)
            if warnings:
                raise ReportError("check_setup: " + "; ".join(warnings[:4]))
            setup[corner] = flow_reports.worst_slack(text, "setup")
            hold[corner] = flow_reports.worst_slack(text, "hold")
        except ReportError as error:
            raise BenchError(f"{error}, see {folder / f'timing_{corner}.log'}") from error
        reports[corner] = text

    # Cells and area are the same netlist at both corners.
    cells, area = flow_reports.cell_usage(reports["slow"])
    utilisation = flow_reports.utilisation(reports["slow"])
    return setup, hold, violations, cells, area, utilisation


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: a new folder under $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="accepted and ignored; the bench times slow and fast itself")
    args = parser.parse_args()

    start = time.monotonic()
    folder = run_folder(args.out)
    try:
        setup, hold, violations, cells, area, utilisation = figures(folder)
        setup_corner, setup_worst = flow_reports.worst(setup)
        hold_corner, hold_worst = flow_reports.worst(hold)
    except (BenchError, ReportError) as error:
        sys.exit(f"flow: {error}")

    print(f"run folder: {folder}")
    for corner in LIBERTY:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"violations = {violations}")
    print("cells and area: standard-cell instances, fill cells left out (the kit has no tap cells)")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation:.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()
