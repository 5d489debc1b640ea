"""Block deck at the corner's calibrated code: ring search first, then the deck with the code on the ring's pins."""

import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_cal  # noqa: E402
import spice  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s+(?:at|from|to|targ|trig)\s*=.*)?\s*$")


DeckError = spice.SimulationError


def deck_text(template, header, netlist, vdd, code, root):
    """The template with the corner's header and cells, the code, and its own includes made absolute."""
    lines = Path(template).read_text().split("\n")
    body = spice.absolute_includes([line for line in lines[1:] if line.strip().lower() != ".end"], root)
    code_line = [] if code is None else [f".param code={code}"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param vdd={vdd}", *code_line,
                      *body, ".end", ""])


def figures(log_text):
    """The 'name = number' lines of an ngspice log, in order."""
    found = []
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def run(text, folder, name):
    return spice.run(text, folder, name)[0]


def main(argv, search=True):
    if len(argv) != 2:
        print(f"usage: {os.path.basename(argv[0])} DECK", file=sys.stderr)
        return 2
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"at_code: environment incomplete: {problem}", file=sys.stderr)
        return 2
    template = Path(argv[1])
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        code = ring_cal.calibrate(header, netlist, os.path.join(folder, "search"), vdd).code if search else None
        text = deck_text(template, header, netlist, vdd, code, os.getcwd())
        log_text = run(text, folder, template.stem)
    except (ring_cal.MeasurementError, DeckError, OSError) as problem:
        print(f"at_code: {problem}", file=sys.stderr)
        return 1
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code is not None:
        print(f"code = {code}")
    for name, value in figures(log_text):
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {ring_cal.cpu_seconds(start, end):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
