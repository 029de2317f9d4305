"""Corner, cells, run folder and deck runner shared by every bench mode."""
import copy
import os
import pathlib
import subprocess

import deck_cache
import measure
import netlist
import run_block

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent

# leaf blocks, each of which has a behavioural model
BLOCKS = ["bias", "vreg", "pfd", "cp", "cpbuf", "lpf", "coil", "vco", "tspc",
          "splitter", "divsym", "outbuf", "div6"]

# the drawn block and its parts; signoff gives it as one flat extracted subcircuit
CLKOUT_PARTS = ["splitter", "divsym", "outbuf"]
WHOLE = ["bias", "vsel", "vreg", "pfd", "cp", "cpbuf", "lpf", "coil", "vco", "tspc", "clkout", "div6"]
PLL = ROOT / "spice" / "pll.sp"

F_REF = 100e6
N_DIV = 24
T_REF = 1 / F_REF
CLOCK_EDGE = 50e-12

# one maximum step for every run of a deck: 50 a cycle at 2.4 GHz
LOOP_STEP = 1 / (50 * 2.4e9)


class BenchError(RuntimeError):
    """A simulation or measurement that failed."""


# setting

def schematic(names):
    """Subcircuit text of blocks from spice/, the drawn block with its parts, each once."""
    parts = []
    for name in names:
        parts += [name] + (CLKOUT_PARTS if name == "clkout" else [])
    return "\n".join((ROOT / "spice" / f"{part}.sp").read_text() for part in dict.fromkeys(parts))


class Setting:
    """Corner, cells and run folder of one bench run.

    Under signoff the cells are its netlist, and args.schematic names blocks that a bench
    needs but that its configuration does not judge, taken from spice/.
    """

    def __init__(self, args, needed, parents):
        self.behavioural = set(args.behavioural or [])
        self.parents = parents
        unknown = self.behavioural - set(BLOCKS)
        if unknown:
            raise BenchError(f"no block {sorted(unknown)}")
        own = list(getattr(args, "schematic", None) or [])
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            twice = set(own) & set(netlist.subckts(cells))
            if twice:
                raise BenchError(f"{sorted(twice)} come from signoff and from --schematic")
            cells += "\n" + schematic(own)
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
        else:
            corner = run_block.corner_table()[args.corner]
            self.header = run_block.header(corner, args.seed)
            cells = schematic(needed + own)
            self.folder = pathlib.Path(args.out or ROOT / "build" / "bench" / args.mode / args.corner)
            self.vdd = corner["vdd"]
            self.corner = args.corner
        blocks = netlist.subckts(cells)
        self.flat_clkout = "clkout" in blocks and not any(
            netlist.instance_target(line) in CLKOUT_PARTS
            for line in blocks["clkout"] if line[0] in "xX")
        if self.flat_clkout and self.behavioural & set(CLKOUT_PARTS):
            raise BenchError("the extracted clkout has no parts to replace by behavioural models")
        cells = netlist.strip_subckts(cells, self.behavioural)
        cells += "\n".join((HERE / "behavioural" / f"{name}.sp").read_text()
                           for name in sorted(self.behavioural))
        missing = set(needed) - set(netlist.subckts(cells))
        if missing:
            raise BenchError(f"the cells lack {sorted(missing)}")
        self.cells = cells
        self.folder.mkdir(parents=True, exist_ok=True)

    def with_behavioural(self, names, own=""):
        """The same corner and folder with the named blocks behavioural. The extracted clkout has
        no parts to replace, so its schematic takes its place, which needs all of its parts
        named. own, a text of the bench's own, holds some of the named blocks in place of
        bench/behavioural's."""
        names, mine = set(names), set(netlist.subckts(own))
        unknown = (names | mine) - set(BLOCKS)
        if unknown:
            raise BenchError(f"no block {sorted(unknown)}")
        if mine - names:
            raise BenchError(f"the bench's own text holds {sorted(mine - names)}, not named")
        stripped, added = set(names), [own]
        if self.flat_clkout and names & set(CLKOUT_PARTS):
            if not set(CLKOUT_PARTS) <= names:
                raise BenchError("the schematic clkout in place of the extracted one needs every "
                                 "part behavioural")
            stripped.add("clkout")
            added.append((ROOT / "spice" / "clkout.sp").read_text())
        added += [(HERE / "behavioural" / f"{name}.sp").read_text() for name in sorted(names - mine)]
        there = copy.copy(self)
        there.cells = netlist.strip_subckts(self.cells, stripped) + "\n" + "\n".join(added)
        there.behavioural = self.behavioural | names
        there.flat_clkout = False
        return there

    @property
    def mismatch(self):
        """True in a mismatch sample: the header takes the kit's mismatch sections."""
        return any(line.startswith(".lib") and line.split()[-1].endswith("_mismatch")
                   for line in self.header.splitlines())

    def net(self, path):
        """A node path as this netlist names it. The extracted clkout is flat, and its inner
        nets are named by their schematic path with underscores (xdivsym.mx is xdivsym_mx)."""
        if not self.flat_clkout or "xclkout." not in path:
            return path
        head, tail = path.split("xclkout.", 1)
        return head + "xclkout." + tail.replace(".", "_")

    def library(self):
        """All subcircuit text a deck can reach, for device counts."""
        parts = [self.cells, run_block.STDCELLS.read_text()]
        parts += [p.read_text() for p in self.parents]
        return "\n".join(parts)

    def write_inputs(self, folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(run_block.spiceinit())
        (folder / "header.spice").write_text(self.header)
        (folder / "cells.spice").write_text(self.cells)
        (folder / "deck.sp").write_text(deck)

    def simulate(self, name, deck):
        """Write deck into its own folder beside the corner's header and cells, run ngspice there
        and return the folder and the log. Fails on an ngspice error."""
        folder = self.folder / name
        self.write_inputs(folder, deck)
        # a log linked from the deck cache is replaced, never written in place
        (folder / "deck.log").unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "deck.log").write_text(log)
        failed = [line for line in log.splitlines()
                  if line.lower().startswith("error") or "aborted" in line
                  or "timestep too small" in line]
        if result.returncode != 0 or failed:
            raise BenchError(f"ngspice failed in {folder}: {failed[:3] or result.returncode}")
        return folder, log

    def run(self, name, body, vectors, stop):
        """Run one transient deck in its own folder and return its waveforms."""
        includes = "\n".join(f".include {p}" for p in self.parents)
        probes = " ".join(vectors)
        deck = f"""* voltquietclock {name}
.include header.spice
.include cells.spice
.include {run_block.STDCELLS}
{includes}
.options method=trap
{body}
.save {probes}
.control
set wr_singlescale
set wr_vecnames=false
run
wrdata waves.txt {probes}
.endc
.end
"""
        (self.folder / name / "waves.txt").unlink(missing_ok=True)
        folder = self.cached_run(name, deck)
        waves = measure.read_wrdata(folder / "waves.txt", list(vectors))
        if waves["time"][-1] < stop * 0.999:
            raise BenchError(f"{name} stopped at {waves['time'][-1]:.4e} s of {stop:.4e} s")
        return waves

    def cached_run(self, name, deck):
        """simulate(), or the waveforms of the same run from the tree's deck cache.

        The key takes the deck without its title and includes, and for the included files the
        header and the subcircuits of the library (cells, standard cells and parents) that the
        deck reaches."""
        own = "\n".join(line for line in deck.splitlines()[1:]
                         if not line.lower().startswith(".include"))
        digest = deck_cache.key(run_block.spiceinit(), self.header, self.library(), own)
        with deck_cache.entry(deck_cache.folder(ROOT), digest) as place:
            folder = self.folder / name
            if deck_cache.complete(place):
                self.write_inputs(folder, deck)
                deck_cache.restore(place, folder)
                return folder
            folder, _ = self.simulate(name, deck)
            deck_cache.store(place, folder)
            return folder

    def run_ac(self, name, body, nodes, frequency):
        """Complex voltage of each node at one frequency from an AC run of the cells alone."""
        values = " ".join(f"real(v({n})) imag(v({n}))" for n in nodes)
        deck = f"""* voltquietclock {name}
.include header.spice
.include cells.spice
{body}
.ac lin 1 {frequency:g} {frequency:g}
.control
run
print {values}
.endc
.end
"""
        folder, log = self.simulate(name, deck)
        found = {}
        for line in log.splitlines():
            words = line.replace("=", " ").split()
            if len(words) == 2 and words[0].startswith(("real(", "imag(")):
                found[words[0]] = float(words[1])
        missing = [n for n in nodes if f"real(v({n}))" not in found or f"imag(v({n}))" not in found]
        if missing:
            raise BenchError(f"AC run in {folder} printed no value of {missing}")
        return {n: complex(found[f"real(v({n}))"], found[f"imag(v({n}))"]) for n in nodes}


def mid_level(wave):
    tail = wave[len(wave) // 2:]
    return 0.5 * (tail.max() + tail.min())



# clock sources

def pwl_text(points):
    """PWL pairs with ten significant digits in the times, so that an edge after 1 us keeps
    1 fs. Seven digits left it 1 ps, and the REF edges stepped by 0.41 ps as the ripple run
    passed 1 us, which the loop then followed into the quiet window."""
    return " ".join(f"{t:.9e} {v:g}" for t, v in points)


def clock_pwl(rises, high):
    """PWL text of a 50% clock at the reference's period with 50 ps edges, rising at the given times."""
    points = [(0.0, 0.0)]
    for start in rises:
        points += [(start, 0.0), (start + CLOCK_EDGE, high),
                   (start + T_REF / 2, high), (start + T_REF / 2 + CLOCK_EDGE, 0.0)]
    return pwl_text(points)


def reference_pwl(first_edge, stop, step_at, high, phase_step=0.0, period=T_REF):
    """REF source: 100 MHz unless period says otherwise, 50 ps edges, delayed by phase_step
    from the first edge after step_at."""
    points = [(0.0, 0.0)]
    edge = 50e-12
    k = 0
    while True:
        start = first_edge + k * period
        if start >= step_at:
            start += phase_step
        if start > stop:
            break
        for t, v in ((start, 0.0), (start + edge, high),
                     (start + period / 2, high), (start + period / 2 + edge, 0.0)):
            points.append((t, v))
        k += 1
    return pwl_text(points)
