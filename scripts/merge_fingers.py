"""Merge the parallel fingers of an extracted SPICE netlist into one instance a group.

Fingers that share gate, bulk, model, w and l and join the same two nets at drain and
source become one instance with m = mult = N, so a run evaluates one device where the
layout has N. The kit divides threshold mismatch by sqrt(l w mult), so a group draws the
mismatch of its whole area. Devices whose terminals all sit on one net carry no current
and are dropped. Every other line passes through unchanged.
"""

import re
import sys
from collections import OrderedDict

MOSFET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text, word):
    """A SPICE number; Magic writes large perimeters with a suffix (1.1396k)."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"parameter {word!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parameters(text):
    found = {}
    for word in text.split():
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} among the parameters")
        name, value = word.split("=", 1)
        found[name.lower()] = number(value, word)
    for name in ("w", "l"):
        if name not in found:
            raise NetlistError(f"a device has no {name}")
    if "m" in found or "mult" in found or "nf" in found:
        raise NetlistError("a device already carries m, mult or nf")
    return found


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOSFET.match(line.strip())
        if not match:
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if drain == gate == source == bulk:
            continue
        key = (model.lower(), gate, bulk, frozenset((drain, source)), values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
            out.append(("group", key))
        group = groups[key]
        # A finger drawn the other way round keeps the first finger's drain
        if drain != group["drain"]:
            values = dict(values, ad=values.get("as", 0.0), **{"as": values.get("ad", 0.0)},
                          pd=values.get("ps", 0.0), ps=values.get("pd", 0.0))
        group["fingers"].append(values)
    result = []
    for kind, item in out:
        if kind == "line":
            result.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, width, length = item
        count = len(group["fingers"])
        words = [f"w={width:g}", f"l={length:g}"]
        for area in AREAS:
            mean = sum(finger.get(area, 0.0) for finger in group["fingers"]) / count
            words.append(f"{area}={mean:.6g}")
        words.append(f"m={count} mult={count}")
        result.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {' '.join(words)}")
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as stream:
            lines = stream.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as problem:
        print(f"merge_fingers: {problem}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as stream:
        stream.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
