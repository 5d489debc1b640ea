"""Block deck at the corner's calibrated codes: the ring or tank search first, then the deck with the codes as parameters."""

import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_cal  # noqa: E402
import spice  # noqa: E402
import tank_cal  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s+(?:at|from|to|targ|trig)\s*=.*)?\s*$")


DeckError = spice.SimulationError


def deck_text(template, header, netlist, vdd, code, root, tank_code=None):
    """The template with the corner's header and cells, the codes, and its own includes made absolute. The tank
    code follows the template, so it overrides the template's own value."""
    lines = Path(template).read_text().split("\n")
    body = spice.absolute_includes([line for line in lines[1:] if line.strip().lower() != ".end"], root)
    code_line = [] if code is None else [f".param code={code}"]
    tank_line = [] if tank_code is None else [f".param tank_code={tank_code}"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param vdd={vdd}", *code_line,
                      *body, *tank_line, ".end", ""])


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
    """argv holds the deck, after --tank for a deck that takes the tank code instead of the ring's."""
    tank = len(argv) == 3 and argv[1] == "--tank"
    if tank:
        argv = [argv[0], argv[2]]
        search = False
    if len(argv) != 2:
        print(f"usage: {os.path.basename(argv[0])} [--tank] DECK", file=sys.stderr)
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
        tank_code = tank_cal.calibrate(header, netlist, os.path.join(folder, "tank"), vdd).code if tank else None
        text = deck_text(template, header, netlist, vdd, code, os.getcwd(), tank_code)
        log_text = run(text, folder, template.stem)
    except (ring_cal.MeasurementError, tank_cal.MeasurementError, DeckError, OSError) as problem:
        print(f"at_code: {problem}", file=sys.stderr)
        return 1
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code is not None:
        print(f"code = {code}")
    if tank_code is not None:
        print(f"tank_code = {tank_code}")
    for name, value in figures(log_text):
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {ring_cal.cpu_seconds(start, end):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
