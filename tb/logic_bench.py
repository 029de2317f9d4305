#!/usr/bin/env python3
"""Logic bench: vqc_ctrl in Icarus under cocotb, closed around the loop model."""
import argparse
import concurrent.futures
import json
import os
import pathlib
import shutil
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
RTL = [ROOT / "rtl" / "vqc_ctrl.sv"]
NOMINAL = ROOT / "tests" / "cases" / "loop_nominal.json"

# two groups of about equal run time, one simulator each
GROUPS = [
    ["reset_outputs_known", "cold_start_97p5", "cold_start_100", "cold_start_102p5",
     "beyond_top_band", "beyond_bottom_band", "fifth_step_above_even_band",
     "fifth_step_above_odd_band", "fifth_step_below_top_band", "fifth_step_above_bottom_band",
     "dead_pump", "lock_lost_after_lock", "lock_lost_by_count", "lock_lost_ldet_threshold",
     "band_override", "band_override_cold_start", "restart", "override_write_by_one",
     "override_write_zero", "override_enable_on", "override_enable_off"],
    [f"reach_{end}_{side}{gain}" for end in ("top", "bottom") for gain in ("", "_low_gain", "_high_gain")
     for side in ("short", "beyond")]
    + [f"reach_{end}_{count}_count" for end in ("top", "bottom") for count in ("first", "second")]
    + ["override_cooling_ramp", "temperature_ramp"],
]

# Cases that depend on the loop, run in one simulator against the parameters given (the
# model bench's fit at its corner). The cold starts give lock_time_us.
COLD_STARTS = {"cold_start_97p5": 97.5e6, "cold_start_100": 100e6, "cold_start_102p5": 102.5e6}
FITTED = list(COLD_STARTS) + [
    "beyond_top_band", "beyond_bottom_band",
    "reach_top_short_given", "reach_top_beyond_given",
    "reach_bottom_short_given", "reach_bottom_beyond_given",
    "fifth_step_above_even_band", "fifth_step_above_odd_band",
    "fifth_step_below_top_band", "fifth_step_above_bottom_band",
    "dead_pump", "lock_lost_after_lock", "lock_lost_by_count", "lock_lost_ldet_threshold",
    "band_override_cold_start", "override_write_by_one", "override_write_zero",
    "override_enable_on", "override_enable_off", "override_cooling_ramp",
]


class BenchError(RuntimeError):
    pass


def run_folder(out, mode):
    if out:
        folder = pathlib.Path(out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    base.mkdir(parents=True, exist_ok=True)
    return pathlib.Path(tempfile.mkdtemp(prefix=f"{mode}-", dir=base))


def build(folder, startup=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    parameters = {} if startup is None else {"STARTUP_CYCLES": startup}
    try:
        runner.build(sources=RTL, hdl_toplevel="vqc_ctrl", build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True, parameters=parameters,
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"Icarus build failed ({error}), see {folder / 'build.log'}") from error
    return folder / "sim_build"


def simulate(build_dir, folder, cases, plusargs):
    """Runs cases in one simulator; returns {case: (passed, seconds, message)}."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    runner = get_runner("icarus")
    try:
        runner.test(test_module="test_vqc_ctrl", hdl_toplevel="vqc_ctrl", hdl_toplevel_lang="verilog",
                    testcase=cases,
                    build_dir=build_dir, test_dir=folder, results_xml=str(results),
                    plusargs=[f"+{key}={value}" for key, value in plusargs.items()],
                    log_file=folder / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the simulator stopped ({error}), see {folder / 'sim.log'}") from error
    if not results.exists():
        raise BenchError(f"no results from the simulator, see {folder / 'sim.log'}")
    outcome = {}
    for case in ElementTree.parse(results).iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None if failure is None else (failure.get("message") or "failed").splitlines()[0]
        outcome[case.get("name")] = (failure is None, float(case.get("time", "nan")), message)
    missing = [case for case in cases if case not in outcome]
    if missing:
        raise BenchError(f"cases that never ran: {', '.join(missing)}, see {folder / 'sim.log'}")
    return outcome


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb cannot be imported: {error}") from error


def check_params(path):
    sys.path.insert(0, str(ROOT))
    from model.loop import LoopParameters

    if not path.exists():
        raise BenchError(f"no parameter file {path}")
    try:
        LoopParameters.from_json(path.read_text())
    except (ValueError, TypeError) as error:
        raise BenchError(f"{path.name}: {error}") from error


def whole_bench(params, folder, jobs, startup):
    build_dir = build(folder, startup)
    plusargs = {"vqc_params": params, "vqc_results": folder / "figures"}
    (folder / "figures").mkdir(exist_ok=True)
    groups = GROUPS if jobs > 1 else [sum(GROUPS, [])]
    outcome = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(groups)) as pool:
        runs = [pool.submit(simulate, build_dir, folder / f"group{i}", group, plusargs)
                for i, group in enumerate(groups)]
        for run in runs:
            outcome.update(run.result())

    failures = 0
    for case in sum(GROUPS, []):
        passed, seconds, message = outcome[case]
        failures += not passed
        note = "pass" if passed else f"FAIL: {message}"
        print(f"{case}: {note} ({seconds:.1f} s)")
    print(f"failures = {failures}")
    print(f"cases = {len(outcome)}")


def fitted_cases(params, folder, startup):
    """The loop's cases against params in one simulator, with the cold starts' figures."""
    build_dir = build(folder, startup)
    figures_dir = folder / "figures"
    figures_dir.mkdir(exist_ok=True)
    plusargs = {"vqc_params": params, "vqc_results": figures_dir}
    outcome = simulate(build_dir, folder / "run", FITTED, plusargs)

    failures = 0
    for case in FITTED:
        passed, seconds, message = outcome[case]
        failures += not passed
        note = "pass" if passed else f"FAIL: {message}"
        print(f"{case}: {note} ({seconds:.1f} s)")

    problems, highest, lowest, farthest = [], None, None, None
    for case, f_ref in COLD_STARTS.items():
        figures_file = figures_dir / f"{case}.json"
        if not figures_file.exists():
            problems.append(f"the cold start at {f_ref / 1e6:g} MHz left no figures")
            continue
        figures = json.loads(figures_file.read_text())
        if not figures["locked_at_end"]:
            problems.append(f"locked is not high at the end of the cold start at {f_ref / 1e6:g} MHz")
        if figures["lock_time_us"] is None:
            problems.append(f"the model's error never settled within 25 ps at {f_ref / 1e6:g} MHz")
        else:
            print(f"lock_time_us = {figures['lock_time_us']:.3f}")
        swing = figures["release_vctrl_max_v"]
        if swing is None:
            problems.append(f"the cold start at {f_ref / 1e6:g} MHz never released the loop")
        else:
            name = f"{f_ref / 1e6:g}".replace(".", "p")
            print(f"release_vctrl_max_{name}_v = {swing:.4f}")
            highest = swing if highest is None else max(highest, swing)
            low = figures["release_vctrl_min_v"]
            lowest = low if lowest is None else min(lowest, low)
        if figures["landing_steps"] is None:
            problems.append(f"the cold start at {f_ref / 1e6:g} MHz left no landing figure")
        else:
            name = f"{f_ref / 1e6:g}".replace(".", "p")
            print(f"landing_vctrl_{name}_v = {figures['vctrl']:.4f}")
            print(f"landing_steps_{name} = {figures['landing_steps']:.3f}")
            steps = figures["landing_steps"]
            farthest = steps if farthest is None else max(farthest, steps)
    if highest is not None:
        print(f"release_vctrl_max_v = {highest:.4f}")
        print(f"release_vctrl_min_v = {lowest:.4f}")
    if farthest is not None:
        print(f"landing_offset_steps = {farthest:.3f}")
    override = figures_dir / "band_override_cold_start.json"
    released = json.loads(override.read_text())["release_vctrl_v"] if override.exists() else None
    if released is None:
        problems.append("the override from a cold start never released the loop")
    else:
        print(f"override_release_vctrl_v = {released:.4f}")
    print(f"fit_case_failures = {failures}")
    print(f"fit_cases = {len(outcome)}")
    if problems:
        raise BenchError("; ".join(problems))


def cold_start(params, folder, f_ref, seed, startup):
    build_dir = build(folder, startup)
    plusargs = {"vqc_params": params, "vqc_results": folder, "vqc_f_ref": f_ref, "vqc_seed": seed}
    outcome = simulate(build_dir, folder / "run", ["cold_start_given"], plusargs)
    passed, _, message = outcome["cold_start_given"]
    figures_file = folder / "cold_start_given.json"
    if not figures_file.exists():
        raise BenchError(f"the cold start left no figures: {message}")
    figures = json.loads(figures_file.read_text())
    if not passed:
        print(f"note: cold start at {f_ref / 1e6:g} MHz: {message}", file=sys.stderr)
    if not figures["locked_at_end"]:
        raise BenchError(f"locked is not high at the end of the cold start at {f_ref / 1e6:g} MHz")
    if figures["lock_time_us"] is None:
        raise BenchError("the model's error never settled within 25 ps")
    print(f"band = {figures['band']}")
    print(f"lock_time_us = {figures['lock_time_us']:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(NOMINAL), help="loop parameters (JSON)")
    parser.add_argument("--cold-start", type=float, metavar="F_REF",
                        help="run the cold start alone at this reference frequency (Hz)")
    parser.add_argument("--seed", type=int, default=2400,
                        help="the cold start's seed, which draws the dividers' starting phase")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--fitted", action="store_true",
                        help="run the cases that depend on the loop against --params in one simulator")
    parser.add_argument("--startup-cycles", type=int, metavar="CYCLES",
                        help="build the logic with this start-up wait instead of its own")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--corner", help="accepted and ignored; no corner bears on the logic")
    args = parser.parse_args()

    start = time.monotonic()
    params = pathlib.Path(args.params).resolve()
    sys.path.insert(0, str(TB))
    try:
        check_tools()
        check_params(params)
        if args.fitted:
            fitted_cases(params, run_folder(args.out, "fitted"), args.startup_cycles)
        elif args.cold_start is not None:
            cold_start(params, run_folder(args.out, "cold"), args.cold_start, args.seed,
                       args.startup_cycles)
        else:
            whole_bench(params, run_folder(args.out, "bench"), args.jobs, args.startup_cycles)
    except BenchError as error:
        sys.exit(f"logic: {error}")
    print(f"wall_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()
