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


def run(text, folder, name):
    """Write the deck as NAME.sp in folder, run it there, keep NAME.log; returns the log and the CPU seconds."""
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
