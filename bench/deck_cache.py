"""Transient runs kept by what they simulate, so a deck that another bench of the same tree has
already run is read from its waveforms instead of being simulated again.

The model, cold-start, loop and jitter benches fit the same block runs at a corner. The key is
the simulator's start-up file, the corner's header, the deck as the bench wrote it less its title
and includes, and the text of every subcircuit the deck reaches, so a run is shared only where
the circuit, corner and stimulus are the same, whatever else a bench's cells hold. A run that
fails is never kept.
"""
import contextlib
import fcntl
import hashlib
import os
import pathlib

import netlist

KEPT = ("waves.txt", "deck.log")


class CacheError(RuntimeError):
    """A deck whose subcircuits cannot be resolved for its key."""


def folder(root):
    """The tree's cache folder: VQC_DECK_CACHE, or build/deck_cache under root."""
    return pathlib.Path(os.environ.get("VQC_DECK_CACHE") or pathlib.Path(root) / "build" / "deck_cache")


def reached(blocks, top_lines):
    """Names of the subcircuits in blocks that top_lines reach through X lines, sorted. A target
    that blocks lack is not followed; the library the key is given holds every cell a deck can
    reach."""
    seen, todo = set(), [line for line in top_lines if line[0] in "xX"]
    while todo:
        target = netlist.instance_target(todo.pop())
        if target in seen or target not in blocks:
            continue
        seen.add(target)
        todo += [line for line in blocks[target] if line[0] in "xX"]
    return sorted(seen)


def outside_subckts(text):
    """Logical lines of text that lie outside every subcircuit (models, parameters, options)."""
    lines, inside = [], False
    for line in netlist.logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside:
            lines.append(line)
    return lines


def key(spiceinit, header, library, body):
    """Digest of one run: start-up file, header, the deck's own lines (body) and the text of
    every subcircuit of library that body reaches, with library's lines outside subcircuits."""
    try:
        blocks = netlist.subckts(library)
        lines = netlist.logical_lines(body)
        names = reached(blocks, lines)
    except netlist.NetlistError as error:
        raise CacheError(f"the deck's subcircuits: {error}") from None
    digest = hashlib.sha256()
    parts = [spiceinit, header, "\n".join(lines), "\n".join(outside_subckts(library))]
    parts += [f".subckt {name}\n" + "\n".join(blocks[name]) for name in names]
    for part in parts:
        data = part.encode()
        digest.update(len(data).to_bytes(8, "little"))
        digest.update(data)
    return digest.hexdigest()


@contextlib.contextmanager
def entry(cache, digest):
    """The cache entry of one digest, held against other processes while the caller runs or
    reads it. Yields its folder."""
    place = pathlib.Path(cache) / digest
    place.parent.mkdir(parents=True, exist_ok=True)
    with open(place.parent / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield place
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def complete(place):
    return (place / "complete").exists() and all((place / name).exists() for name in KEPT)


def store(place, run_folder):
    """Keep a finished run's waveforms, linked rather than copied, and a copy of its log.

    A linked file is never written again in place: the runner removes a run folder's waveforms
    and log before each run."""
    run_folder = pathlib.Path(run_folder)
    place.mkdir(parents=True, exist_ok=True)
    (place / "waves.txt").unlink(missing_ok=True)
    os.link(run_folder / "waves.txt", place / "waves.txt")
    (place / "deck.log").write_text((run_folder / "deck.log").read_text())
    (place / "complete").write_text("")


def restore(place, run_folder):
    """Link a kept run's waveforms and copy its log into run_folder, as if it had run there."""
    run_folder = pathlib.Path(run_folder)
    for name in KEPT:
        (run_folder / name).unlink(missing_ok=True)
    os.link(place / "waves.txt", run_folder / "waves.txt")
    (run_folder / "deck.log").write_text((place / "deck.log").read_text())
    (run_folder / "deck_cache.txt").write_text(f"read from {place}\n")
