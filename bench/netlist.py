"""SPICE netlist text helpers for the benches: subcircuit blocks and device counts."""
import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim")


class NetlistError(RuntimeError):
    """A netlist that cannot be read as asked."""


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckts(text):
    """Map each subcircuit name (lower case) to its body lines."""
    blocks = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt in {current}")
            current = line.split()[1].lower()
            blocks[current] = []
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            blocks[current].append(line)
    if current is not None:
        raise NetlistError(f"{current} has no .ends")
    return blocks


def strip_subckts(text, names):
    """The text without the named subcircuit definitions."""
    names = {name.lower() for name in names}
    kept = []
    skipping = False
    for raw in text.splitlines():
        words = raw.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
            continue
        if skipping:
            if head == ".ends":
                skipping = False
            continue
        kept.append(raw)
    return "\n".join(kept) + "\n"


def instance_target(line):
    """Subcircuit named by an X line: the last word before any name=value."""
    words = [w for w in re.split(r"\s+", line) if w]
    plain = [w for w in words[1:] if "=" not in w]
    if not plain:
        raise NetlistError(f"instance without a subcircuit: {line}")
    return plain[-1].lower()


def count_devices(library_text, top_lines, models=MOS_MODELS, passives=PASSIVES):
    """Count instances of the given device models under the top lines, through the hierarchy."""
    blocks = subckts(library_text)
    models = {m.lower() for m in models}
    passives = {p.lower() for p in passives}
    memo = {}

    def count(lines, stack):
        total = 0
        for line in lines:
            if not line[0] in "xX":
                continue
            target = instance_target(line)
            if target in models:
                total += 1
            elif target in passives:
                continue
            elif target in blocks:
                if target in stack:
                    raise NetlistError(f"{target} instantiates itself")
                if target not in memo:
                    memo[target] = count(blocks[target], stack | {target})
                total += memo[target]
            else:
                raise NetlistError(f"no subcircuit {target}")
        return total

    return count(logical_lines("\n".join(top_lines)), frozenset())
