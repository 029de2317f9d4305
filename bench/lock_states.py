#!/usr/bin/env python3
"""Gather the lock states that loop and ripple runs ended on into bench/lock_states.json.

    python3 bench/lock_states.py FOLDER...

Every preset_state.json under the folders, and the held band's held_preset_state.json, replaces
the table's row of the same key, and the other rows stay.
"""
import json
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
TABLE = HERE / "lock_states.json"
GENERATOR = ("bench/lock_states.py, from the preset_state.json files of loop and ripple runs "
             "(make lock-states); not edited by hand")
FIELDS = {"band": int, "hold": float, "control": float, "frequency": float, "vctrl_ripple": float}


class StateError(RuntimeError):
    pass


def row_of(state):
    """One lock state's row, checked field by field: the table's rows and the runs' files alike."""
    try:
        row = {name: kind(state[name]) for name, kind in FIELDS.items()}
        row["tank"] = {str(node): float(value) for node, value in state["tank"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise StateError(f"not a lock state: {error!r}") from None
    values = [row[name] for name in FIELDS if name != "band"] + list(row["tank"].values())
    if not all(math.isfinite(value) for value in values):
        raise StateError("a value that is not finite")
    if not 0 <= row["band"] <= 15:
        raise StateError(f"band {row['band']}")
    return row


def read_state(path):
    """Key and row of one run's preset_state.json."""
    try:
        state = json.loads(path.read_text())
        key = state.pop("key")
        row = row_of(state)
    except (OSError, ValueError, KeyError, TypeError, AttributeError, StateError) as error:
        raise StateError(f"{path}: {error}") from None
    if not isinstance(key, str) or not key:
        raise StateError(f"{path}: no key")
    return key, row


def gather(folders):
    found = {}
    for folder in folders:
        paths = sorted(pathlib.Path(folder).rglob("*preset_state.json"))
        if not paths:
            raise StateError(f"no preset_state.json under {folder}")
        for path in paths:
            key, row = read_state(path)
            if key in found and found[key] != row:
                raise StateError(f"two different lock states of {key}")
            found[key] = row
    return found


def merged(table_path, rows):
    states = {}
    if table_path.exists():
        states = json.loads(table_path.read_text())["states"]
    states.update(rows)
    return {"generated_by": GENERATOR, "states": dict(sorted(states.items()))}


def main(argv):
    if not argv:
        sys.exit(__doc__)
    try:
        rows = gather(argv)
    except StateError as error:
        sys.exit(f"lock_states: {error}")
    TABLE.write_text(json.dumps(merged(TABLE, rows), indent=1) + "\n")
    for key in sorted(rows):
        print(f"{key}: band {rows[key]['band']}, VCTRL {rows[key]['control']:.4f} V")


if __name__ == "__main__":
    main(sys.argv[1:])
