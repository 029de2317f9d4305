#!/usr/bin/env python3
"""Print each bench run's wall time from a signoff run folder's command logs."""
import pathlib
import re
import sys


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/voltquietclock")
    logs = sorted(folder.glob("spec/*/*/command.log"))
    if not logs:
        sys.exit(f"no command logs under {folder}")
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name
        found = re.findall(r"^wall_s = (\S+)$", log.read_text(), re.M)
        print(f"{bench:8} {run:16} {found[-1] + ' s' if found else 'no wall time (the run failed)'}")


if __name__ == "__main__":
    main()
