#!/usr/bin/env python3
"""Print each bench run's wall time from a signoff run folder's command logs, and their sums."""
import collections
import pathlib
import re
import sys


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/voltquietclock")
    logs = sorted(folder.glob("spec/*/*/command.log")) + sorted(folder.glob("faults/*/**/command.log"))
    if not logs:
        sys.exit(f"no command logs under {folder}")
    sums = collections.Counter()
    failed = collections.Counter()
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name
        parts = log.relative_to(folder).parts
        part = "spec" if parts[0] == "spec" else f"fault {parts[1]}"
        found = re.findall(r"^wall_s = (\S+)$", log.read_text(), re.M)
        if found:
            sums[part] += float(found[-1])
        else:
            failed[part] += 1
        label = run if part == "spec" else f"{run} ({part})"
        print(f"{bench:8} {label:16} {found[-1] + ' s' if found else 'no wall time (the run failed)'}")

    # Most benches run one ngspice at a time. The model, coldstart and jitter benches run two, and
    # the loop bench runs its model fit's two beside its main deck, so the sums are a floor on
    # CPU-minutes.
    for part in sorted(set(sums) | set(failed)):
        missing = f", {failed[part]} runs without a wall time" if failed[part] else ""
        print(f"sum of bench wall times, {part}: {sums[part] / 60:.1f} min{missing}")
    print(f"sum of bench wall times, {folder.name}: {sum(sums.values()) / 60:.1f} min")


if __name__ == "__main__":
    main()
