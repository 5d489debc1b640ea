"""ngspice in batch on one deck, with its log checked and its CPU time measured."""

import os
import re
import subprocess

FAILURE = re.compile(r"(?im)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*fatal.*)$")


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"(?i)^(\s*\.include\s+)(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def absolute_includes(lines, root=ROOT):
    """The deck's lines with each relative .include made absolute from the project's root.

    Decks are run in their own folders, so a path such as cells/coils.spice must not depend on
    where ngspice looks.
    """
    found = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + os.path.normpath(os.path.join(root, match.group(2)))
        found.append(line)
    return found


def run(text, folder, name, nodesets=False):
    """Write the deck as NAME.sp in folder, run it there, keep NAME.log; returns the log and the CPU seconds.

    With nodesets, the deck's operating point is first found by the default sparse solver in a run of its
    own, and given to the deck as .nodeset lines. KLU, which the receiver's transients need for speed,
    finds no operating point of the ring on its own and falls back to a transient one of about a minute,
    while the sparse solver's gmin stepping finds it in seconds.
    """
    cpu_op = 0.0
    if nodesets:
        voltages, cpu_op = operating_point(text, folder, name)
        text = with_nodesets(text, voltages)
    log_text, cpu = run_deck(text, folder, name)
    return log_text, cpu + cpu_op


def run_deck(text, folder, name):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(text)
    log = os.path.join(folder, f"{name}.log")
    begun = os.times()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    ended = os.times()
    cpu = (ended.children_user - begun.children_user) + (ended.children_system - begun.children_system)
    with open(log, errors="replace") as stream:
        log_text = stream.read()
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {name}; see {name}.log")
    bad = FAILURE.search(log_text)
    if bad:
        raise SimulationError(f"ngspice on {name}: {bad.group(1).strip()}")
    return log_text, cpu


# OPERATING POINT AS NODESETS

CONTROL = re.compile(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*$")


def op_deck(text):
    """The deck with its analyses replaced by an operating point under the sparse solver, every node saved
    into an ascii raw file."""
    if not CONTROL.search(text):
        raise SimulationError("the deck holds no .control section to replace by an operating point")
    lines = []
    for line in CONTROL.sub(".control\nop\nset filetype=ascii\nwrite op.raw all\nquit\n.endc", text).split("\n"):
        words = line.lower().split()
        if words and words[0] in (".save", ".tran", ".ac", ".noise", ".op", ".meas", ".measure"):
            continue
        if words and words[0] == ".option":
            line = " ".join(word for word in line.split() if word.lower() != "klu")
            if len(line.split()) == 1:
                continue
        lines.append(line)
    return "\n".join(lines)


def read_op_raw(path):
    """Node voltages of an ascii raw file of one operating point, by node name."""
    if not os.path.isfile(path):
        raise SimulationError(f"{os.path.basename(path)} was not written")
    lines = open(path, errors="replace").read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()[1:count + 1]
        numbers = [float(value) for value in values]
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{os.path.basename(path)} is not an operating point's raw file") from None
    if len(numbers) != count:
        raise SimulationError(f"{os.path.basename(path)} holds {len(numbers)} values for {count} names")
    # Internal nodes of the device models carry names that a .nodeset cannot hold; they are left out.
    return {name[2:-1]: value for name, value in zip(names, numbers)
            if name.lower().startswith("v(") and name.endswith(")") and re.fullmatch(r"[A-Za-z0-9_.]+", name[2:-1])}


def nodeset_lines(voltages, per_line=8):
    items = [f"v({node})={value:.9g}" for node, value in sorted(voltages.items())]
    return [".nodeset " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def driven_nodes(text, root=ROOT):
    """Nodes that a voltage source of the deck's top level drives, in the deck or in a file of the project's
    benches that it includes. KLU stops the run on a .nodeset there."""
    found = {"0"}
    lines = CONTROL.sub("", text).split("\n")
    benches = os.path.join(root, "benches") + os.sep
    for line in list(lines):
        match = INCLUDE.match(line)
        if match and match.group(2).startswith(benches) and os.path.isfile(match.group(2)):
            lines += open(match.group(2)).read().split("\n")
    for line in lines:
        words = line.split()
        if len(words) < 3 or words[0][0].upper() not in "VEB":
            continue
        kind = words[0][0].upper()
        if kind == "B" and "V=" not in line.replace(" ", "").upper():
            continue
        found.add(words[1].lower())
        if kind in "VE" and len(words) > 2:
            found.add(words[2].lower())
    return found


def before_end(text, lines):
    """The deck with lines put before its closing .end; a deck that does not end in .end is refused."""
    body = text.rstrip().split("\n")
    if body[-1].strip().lower() != ".end":
        raise SimulationError("the deck does not end in .end")
    return "\n".join(body[:-1] + list(lines) + [body[-1], ""])


def with_nodesets(text, voltages, per_line=8):
    """The deck with .nodeset lines for the voltages of every node that no source drives, before its .end."""
    driven = driven_nodes(text)
    lines = nodeset_lines({node: value for node, value in voltages.items() if node.lower() not in driven}, per_line)
    return before_end(text, lines)


def operating_point(text, folder, name):
    """The deck's node voltages at its operating point under the sparse solver, and the CPU seconds."""
    raw = os.path.join(folder, "op.raw")
    if os.path.isfile(raw):
        os.remove(raw)
    _, cpu = run_deck(op_deck(text), folder, f"{name}_op")
    voltages = read_op_raw(raw)
    if not voltages:
        raise SimulationError(f"the operating point of {name} holds no node voltage")
    return voltages, cpu
