"""Ring alone near the corner's calibrated code, with the supply square wave: spread of the on-phase."""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_cal  # noqa: E402
import spice  # noqa: E402

RIPPLE_PP = 0.1
RIPPLE_PERIOD = 1 / 24e6
RIPPLE_EDGE = 1e-9
SUPPLY_OHM = 0.5

QUIET_FROM = 500e-9       # the holds and the start-up kick have settled
WAVE_START = 700e-9
STOP = 1.32e-6
STEP = 0.05e-9
MAX_STEP = 0.1e-9

# Each 100 ns of ring moves the 24 MHz edges by 4.17 ns within its period, so one run puts edges on a 4.17 ns
# grid of the on-phase. Three runs, the wave delayed by a third of that grid each time, fill it in.
GRID = (100e-9 % (RIPPLE_PERIOD / 2)) - RIPPLE_PERIOD / 2
DELAYS = tuple(-GRID * k / 3 for k in range(3))

LEAST_PHASES = 15
COVERED = 1e-9            # an edge centre within this of the start, the middle and the end of some on-phase


class MeasurementError(RuntimeError):
    pass


# WAVE

def wave_points(vdd, start, stop, delay=0.0):
    """PWL of the supply: VDD until start + delay, a half step up, then the square until stop."""
    first = start + delay
    half = RIPPLE_PERIOD / 2
    high, low = vdd + RIPPLE_PP / 2, vdd - RIPPLE_PP / 2
    points = [(0.0, 0.0), (1e-9, vdd), (first - RIPPLE_EDGE / 4, vdd), (first + RIPPLE_EDGE / 4, high)]
    level, centre = high, first + half
    while centre < stop:
        other = low if level == high else high
        points += [(centre - RIPPLE_EDGE / 2, level), (centre + RIPPLE_EDGE / 2, other)]
        level, centre = other, centre + half
    return points


def edge_times(start, stop, delay=0.0):
    """Centres of the wave's edges, the first being its half step."""
    edges, centre = [], start + delay
    while centre < stop:
        edges.append(centre)
        centre += RIPPLE_PERIOD / 2
    return edges


def crossings(times, values, level, rising=True):
    found = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if (v0 < level <= v1) if rising else (v0 >= level > v1):
            found.append(times[i - 1] + (level - v0) * (times[i] - times[i - 1]) / (v1 - v0))
    return found


def check_supply(times, supply, vdd, edges):
    """The full edges of the simulated supply must cross VDD where the wave puts them."""
    seen = sorted(t for t in crossings(times, supply, vdd) + crossings(times, supply, vdd, rising=False)
                  if t > edges[0])
    if len(seen) != len(edges) - 1:
        raise MeasurementError(f"the supply crosses VDD {len(seen)} times, {len(edges) - 1} expected")
    worst = max((abs(a - b) for a, b in zip(seen, edges[1:])), default=0.0)
    if worst > 0.1e-9:
        raise MeasurementError(f"a supply edge lies {worst * 1e9:.3f} ns from its place")


# ON-PHASES

def on_phases(times, tapa, tapb, level):
    """(start, length) of every tapa rise followed by a tapb rise before the next tapa rise."""
    starts = crossings(times, tapa, level)
    ends = crossings(times, tapb, level)
    found = []
    for start, following in zip(starts, starts[1:] + [float("inf")]):
        after = [end for end in ends if start < end < following]
        if after:
            found.append((start, after[0] - start))
    return found


def spread_pct(quiet, lengths):
    """Largest |length - quiet| over quiet, in percent."""
    if quiet <= 0 or not lengths:
        raise MeasurementError("no on-phase to compare with the quiet one")
    return max(abs(length - quiet) for length in lengths) / quiet * 100


def coverage(phases, edges):
    """Smallest distance from an edge centre to the start, the middle and the end of any on-phase."""
    if not phases or not edges:
        raise MeasurementError("no on-phase or no supply edge to place")
    marks = {"start": lambda s, n: s, "middle": lambda s, n: s + n / 2, "end": lambda s, n: s + n}
    return {name: min(abs(edge - mark(start, length)) for start, length in phases for edge in edges)
            for name, mark in marks.items()}


# DECK

def code_lines(code):
    lines = []
    for bit in range(ring_cal.BITS):
        rail = "vdd" if code >> bit & 1 else "0"
        lines.append(f"Rcode{bit} {rail} code{bit} 1k")
    return lines


def deck_text(header, netlist, vdd, code, runs):
    """One session, one transient for each (delay, name) in runs."""
    first = wave_points(vdd, WAVE_START, STOP, runs[0][0])
    lines = [
        "Quench ring alone under the supply square wave",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vsup sup 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in first) + ")",
        f"Rsup sup vdd {SUPPLY_OHM:g}",
        f"Iref vdd iref {ring_cal.IREF_A:g}",
        "Rref vdd iref 1meg",
        *code_lines(code),
        "Xring iref code0 code1 code2 code3 code4 code5 tapa tapb qclk vdd 0 ring",
        ring_cal.DEFAULT_LOADS.rstrip(),
        "",
        ".control",
        "set num_threads=1",
        "save v(sup) v(tapa) v(tapb)",
    ]
    for delay, name in runs:
        points = wave_points(vdd, WAVE_START, STOP, delay)
        lines.append("alter @vsup[pwl] = [ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]")
        lines.append(f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}")
        for node in ("sup", "tapa", "tapb"):
            lines.append(f"wrdata {name}_{node}.txt v({node})")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_run(folder, name):
    waves = {}
    for node in ("sup", "tapa", "tapb"):
        waves[node] = ring_cal.read_wrdata(os.path.join(folder, f"{name}_{node}.txt"))
    times = waves["sup"][0]
    if waves["tapa"][0] != times or waves["tapb"][0] != times:
        raise MeasurementError(f"{name}: the three waveforms do not share one time axis")
    return times, waves["sup"][1], waves["tapa"][1], waves["tapb"][1]


# FIGURES

def figures(runs, vdd):
    """Quiet on-phase from the first run before the wave, and every on-phase that meets the wave."""
    level = vdd / 2
    quiet, under, edges_in = [], [], []
    for number, (delay, (times, supply, tapa, tapb)) in enumerate(runs):
        phases = on_phases(times, tapa, tapb, level)
        edges = edge_times(WAVE_START, times[-1], delay)
        check_supply(times, supply, vdd, edges)
        if number == 0:
            quiet = [length for start, length in phases
                     if QUIET_FROM <= start and start + length < edges[0] - RIPPLE_EDGE]
        met = [(start, length) for start, length in phases if start + length > edges[0] - RIPPLE_EDGE / 2]
        under += met
        edges_in.append((met, edges))
    if len(quiet) < 2:
        raise MeasurementError(f"{len(quiet)} quiet on-phases from {QUIET_FROM * 1e9:g} ns on, 2 needed")
    if len(under) < LEAST_PHASES:
        raise MeasurementError(f"{len(under)} on-phases under the wave, {LEAST_PHASES} needed")
    ton_quiet = sum(quiet) / len(quiet)
    lengths = [length for _, length in under]
    placed = [coverage(met, edges) for met, edges in edges_in if met]
    gaps = {name: min(gap[name] for gap in placed) for name in ("start", "middle", "end")}
    late = [name for name, gap in gaps.items() if gap > COVERED]
    if late:
        raise MeasurementError("no supply edge within 1 ns of the on-phase's " + " or ".join(late))
    return {
        "ton_quiet_ns": ton_quiet * 1e9,
        "ton_min_ns": min(lengths) * 1e9,
        "ton_max_ns": max(lengths) * 1e9,
        "spread_pct": spread_pct(ton_quiet, lengths),
        "periods": len(lengths),
        "edge_start_ns": gaps["start"] * 1e9,
        "edge_middle_ns": gaps["middle"] * 1e9,
        "edge_end_ns": gaps["end"] * 1e9,
    }


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"ring_ripple: environment incomplete: {problem}", file=sys.stderr)
        return 2
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # The floor-count search alone lands within one step of the calibrated code.
        ring = ring_cal.RingSimulator(header, netlist, os.path.join(folder, "search"), vdd)
        code = ring_cal.search(ring.period, plus_one=False)
        names = [(delay, f"ripple{number}") for number, delay in enumerate(DELAYS)]
        spice.run(deck_text(header, netlist, vdd, code, names), folder, "ring_ripple")
        result = figures([(delay, read_run(folder, name)) for delay, name in names], vdd)
    except (ring_cal.MeasurementError, spice.SimulationError, MeasurementError, OSError) as problem:
        print(f"ring_ripple: {problem}", file=sys.stderr)
        return 1
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"code = {code}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {ring_cal.cpu_seconds(start, end):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
