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


def element_nodes(line):
    """Nodes of one element line of a subcircuit body."""
    words = line.split()
    head = words[0][0].lower()
    if head == "x":
        return [w for w in words[1:] if "=" not in w][:-1]
    if head in "rclvi":
        return words[1:3]
    if head == "m":
        return words[1:5]
    raise NetlistError(f"no node rule for {line!r}")


def block_nodes(text, name):
    """Ports and internal nodes of one subcircuit, lower case."""
    blocks = subckts(text)
    name = name.lower()
    if name not in blocks:
        raise NetlistError(f"no subcircuit {name}")
    header = next(line for line in logical_lines(text)
                  if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name)
    ports = [w.lower() for w in header.split()[2:] if "=" not in w]
    internal = set()
    for line in blocks[name]:
        internal.update(n.lower() for n in element_nodes(line))
    return ports, sorted(internal - set(ports) - {"0"})


def missing_nodes(text, name, paths):
    """The dotted paths (xinst.xinner.node) that name no node inside subcircuit name."""
    blocks = subckts(text)
    nodes = {}
    missing = []
    for path in paths:
        target = name
        *instances, node = path.lower().split(".")
        for instance in instances:
            lines = [line for line in blocks.get(target, []) if line.split()[0].lower() == instance]
            target = instance_target(lines[0]) if lines else None
        if target not in blocks:
            missing.append(path)
            continue
        if target not in nodes:
            ports, internal = block_nodes(text, target)
            nodes[target] = set(ports) | set(internal)
        if node not in nodes[target]:
            missing.append(path)
    return missing


def has_node(text, name, path):
    """Whether a dotted path (xinst.xinner.node) names a node inside subcircuit name."""
    return not missing_nodes(text, name, [path])
