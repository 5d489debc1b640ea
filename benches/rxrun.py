"""Receiver transients for the command benches: the rx_typ deck at a given code, supply and window."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rxmeasure  # noqa: E402
import spice  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "rx_typ.sp")
RIPPLE_PERIOD = 1 / 24e6
RIPPLE_PP = 0.1
RIPPLE_EDGE = 1e-9


SimulationError = spice.SimulationError


def deck_text(header, netlist, vdd, code, supply=None, tstop=None, power_dbm=None, template=DECK, pattern=None, extra=(),
              written=(), stop_count=None):
    """The bench deck with the corner's header and cells, the code and, if given, another supply line, RF level,
    bit pattern, extra lines (placed ahead of the analysis), vectors written besides the template's, and a
    bit count at which the transient ends before tstop."""
    with open(template) as stream:
        lines = stream.read().split("\n")
    body = spice.absolute_includes([line for line in lines[1:] if line.strip().lower() != ".end"])
    if supply is not None:
        body[single_line(body, "vsup")] = supply
    if pattern is not None:
        body[single_line(body, "bbit")] = pattern_line(pattern)
    if extra:
        body[single_line(body, ".option")] = "\n".join([*extra, body[single_line(body, ".option")]])
    if written:
        for name in (".save", "wrdata"):
            index = single_line(body, name)
            body[index] = " ".join([body[index], *written])
    if stop_count is not None:
        index = single_line(body, "run")
        body[index] = f"stop when v(count) > {stop_count}\n{body[index]}"
        # The stop reads the count from the saved vectors.
        body[single_line(body, ".save")] += " v(count)"
    overrides = [f".param vdd={vdd}", f".param code={code}"]
    if tstop is not None:
        overrides.append(f".param tstop={tstop}")
    if power_dbm is not None:
        overrides.append(f".param prf_dbm={power_dbm}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param vdd={vdd}", *body, *overrides, ".end", ""])


def single_line(body, name):
    found = [index for index, line in enumerate(body) if re.match(rf"(?i)^{re.escape(name)}(\s|$)", line)]
    if len(found) != 1:
        raise SimulationError(f"the bench deck must hold exactly one {name} line")
    return found[0]


def pattern_line(pattern):
    """The Bbit line that sends the pattern at counts 1 to N, with count 0 and every later count silent."""
    if not pattern or set(pattern) - {"0", "1"}:
        raise SimulationError(f"a pattern is a string of 0s and 1s, not {pattern!r}")
    points = ["-1,0", "0.5,0"]
    for count, bit in enumerate(pattern, start=1):
        points += [f"{count - 0.49:g},{bit}", f"{count + 0.5:g},{bit}"]
    points += [f"{len(pattern) + 0.51:g},0", f"{len(pattern) + 100},0"]
    return f"Bbit bit 0 V=pwl(v(count), {', '.join(points)})"


def ripple_supply(vdd, crossing, rising, start, stop):
    """Supply at VDD until start, then a 100 mV p-p, 24 MHz square with 1 ns edges centred on VDD.

    Edge k lies at crossing + k half periods and edge 0, the one on the crossing, rises or falls
    as asked. The ring runs exactly as in the quiet probe run until start, so the crossing found
    there still holds.
    """
    half = RIPPLE_PERIOD / 2
    k = math.ceil((start + RIPPLE_EDGE / 2 - crossing) / half)
    points = [(0.0, vdd)]
    level = vdd
    while crossing + k * half - RIPPLE_EDGE / 2 < stop:
        edge = crossing + k * half
        up = rising == (k % 2 == 0)
        points.append((edge - RIPPLE_EDGE / 2, level))
        level = vdd + (RIPPLE_PP / 2 if up else -RIPPLE_PP / 2)
        points.append((edge + RIPPLE_EDGE / 2, level))
        k += 1
    text = " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points)
    return f"Vsup sup 0 pwl({text})"


def simulate(text, folder, name):
    """Run ngspice in batch on the deck; returns the waveform file and the CPU seconds."""
    data = os.path.join(folder, "rx.dat")
    if os.path.isfile(data):
        os.remove(data)
    _, cpu = spice.run(text, folder, name)
    if not os.path.isfile(data):
        raise SimulationError(f"ngspice wrote no waveform for {name}")
    target = os.path.join(folder, f"{name}.dat")
    os.replace(data, target)
    return target, cpu


def tail_crossings(table, rising=True):
    """Times at which the tail gate passes the middle of its swing, rising or falling."""
    wave = table["v(xrx.tail)"]
    settled = table["time"] > 100e-9
    middle = (wave[settled].min() + wave[settled].max()) / 2
    return rxmeasure.crossings(table["time"], wave, middle, rising)


def startup_crossings(path):
    """Times at which the tail gate rises through the middle of its swing."""
    return tail_crossings(rxmeasure.read_table(path, ["v(xrx.tail)"]))
