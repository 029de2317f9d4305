"""Figures from the flow's detailed-route log and from OpenSTA's reports of the routed block."""
import math
import re


class ReportError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


def section(text, name):
    """The lines between '== NAME ==' and the next such heading."""
    match = re.search(rf"^== {re.escape(name)} ==[ \t]*$(.*?)(?=^== .* ==[ \t]*$|\Z)", text, re.M | re.S)
    if match is None:
        raise ReportError(f"no '{name}' section")
    return match.group(1)


def worst_slack(text, check):
    """Worst slack (ns) of report_worst_slack -max (setup) or -min (hold) in its section."""
    side = {"setup": "max", "hold": "min"}[check]
    found = re.findall(rf"^worst slack {side}\s+(\S+)[ \t]*$", section(text, check), re.M)
    if len(found) != 1:
        raise ReportError(f"{check}: {len(found)} 'worst slack {side}' lines, expected one")
    return number(found[0], f"{check} slack")


def constraint_warnings(text):
    """Lines of check_setup -verbose, which is silent when every path is constrained."""
    return [line.strip() for line in section(text, "constraints").splitlines()
            if line.strip() and "STA-1010" not in line]


def cell_usage(text):
    """(instances, area in um2) from report_cell_usage, fill and tap cells left out."""
    rows = {}
    for line in section(text, "cells").splitlines():
        match = re.match(r"^\s+(\S.*?)\s{2,}(\S+)\s+(\S+)\s*$", line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3))
    if "Total" not in rows:
        raise ReportError("cells: no Total row in the cell usage report")

    def row(name):
        count, area = rows.get(name, ("0", "0"))
        if not re.fullmatch(r"\d+", count):
            raise ReportError(f"cells: '{count}' is not a count in the {name} row")
        return int(count), number(area, f"{name} area")

    count, area = row("Total")
    for name in ("Fill cell", "Tap cell"):
        skipped_count, skipped_area = row(name)
        count -= skipped_count
        area -= skipped_area
    if count <= 0 or area <= 0:
        raise ReportError(f"cells: {count} instances of {area} um2 left after fill and tap cells")
    return count, area


def utilisation(text):
    """Core utilisation (%) from report_design_area in the cells section."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.", section(text, "cells"), re.M)
    if len(found) != 1:
        raise ReportError(f"cells: {len(found)} design area lines, expected one")
    return number(found[0][1], "utilisation")


def route_violations(log):
    """Violations left by the last detailed_route run of the route step's log."""
    done = [match.start() for match in re.finditer(r"\[INFO DRT-0198\] Complete detail routing\.", log)]
    if not done:
        raise ReportError("detailed routing never completed in the route log")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?[ \t]*$", log[:done[-1]], re.M)
    if not counts:
        raise ReportError("no violation count before the end of detailed routing")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise ReportError(f"route: '{counts[-1]}' is not a violation count")
    return int(counts[-1])


def worst(slacks):
    """Corner and slack of the smallest slack in {corner: slack}."""
    if not slacks:
        raise ReportError("no corner timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]
