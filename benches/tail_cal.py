"""Tail trim code from one growth transient that tries a code a quench, and the growth figures at that code."""

import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import at_code  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tail_cal.sp"
LOAD_DECK = ROOT / "benches" / "tank_load.sp"
TARGET_DB = 43.0
CHANNEL_GHZ = 2.44
CARRIERS_GHZ = (2.37, 2.44, 2.51, 2.30, 2.58)   # the deck's order; the first three lie about the channel
CHANNEL_CARRIERS = 3
DETUNE_GHZ = tuple(sorted(CARRIERS_GHZ))
CARRIER = re.compile(r"^carrier_\d+ ghz ([0-9.]+) level ([-+0-9.eE]+) mV$")
FIGURES = ["code_tail", "gain_db", "sigma_per_ns", "decay_per_ns", "x_peak", "f_ghz", "istart_ma", "quench_edge_ns",
           "ton_ns", "crossing_ns", "peak_ns", "clock_ns", "ton_start_ns", "itail_peak_ma", "ioff_na", "off_ratio"]
SATURATION = "amp_v"


class SearchError(RuntimeError):
    pass


@dataclass
class Loads:
    p_ff: float
    p_us: float
    n_ff: float
    n_us: float


@dataclass
class TailSearch:
    code: int
    figures: dict
    carriers: dict = field(default_factory=dict)   # level in mV by carrier in GHz
    tail_path: str = ""


def tank_loads(header, netlist, folder, vdd):
    """Capacitance and conductance of the LNA and the detector on each tank node, from tank_load."""
    text = at_code.deck_text(LOAD_DECK, header, netlist, vdd, None, ROOT)
    log_text, _ = spice.run(text, folder, "tank_load")
    found = dict(at_code.figures(log_text))
    names = ["lna_out_ff", "lna_out_us", "det_inp_ff", "det_inp_us", "lna_dummy_ff", "lna_dummy_us", "det_inn_ff",
             "det_inn_us"]
    missing = [name for name in names if name not in found]
    if missing:
        raise SearchError(f"tank_load printed no {', '.join(missing)}")
    loads = Loads(found["lna_out_ff"] + found["det_inp_ff"], found["lna_out_us"] + found["det_inp_us"],
                  found["lna_dummy_ff"] + found["det_inn_ff"], found["lna_dummy_us"] + found["det_inn_us"])
    if min(loads.p_ff, loads.p_us, loads.n_ff, loads.n_us) <= 0:
        raise SearchError(f"tank_load gave a load that is not positive: {loads}")
    return loads


def deck_text(header, netlist, vdd, ring_code, tank_code, loads, carriers, saturate=True, target_db=TARGET_DB,
              fixed_code=None):
    text = at_code.deck_text(DECK, header, netlist, vdd, ring_code, ROOT)
    fixed = -1 if fixed_code is None else int(fixed_code)
    if not -1 <= fixed <= 63:
        raise SearchError(f"a tail code lies from 0 to 63, not {fixed_code}")
    if carriers not in (0, CHANNEL_CARRIERS, len(CARRIERS_GHZ)):
        raise SearchError(f"the deck reads 0, {CHANNEL_CARRIERS} or {len(CARRIERS_GHZ)} carriers, not {carriers}")
    overrides = [f".param tank_code={tank_code} target_db={target_db:g} carriers={carriers} "
                 f"saturate={1 if saturate else 0} fixed_code={fixed}",
                 f".param load_p_ff={loads.p_ff:.6g} load_n_ff={loads.n_ff:.6g} "
                 f"load_p_us={loads.p_us:.6g} load_n_us={loads.n_us:.6g}"]
    return spice.before_end(text, overrides)


def read_log(log_text, carriers=0, saturate=True):
    found = dict(at_code.figures(log_text))
    missing = [name for name in FIGURES + ([SATURATION] if saturate else []) if name not in found]
    if missing:
        raise SearchError(f"the tail search printed no {', '.join(missing)}")
    levels = {}
    for line in log_text.splitlines():
        match = CARRIER.match(line.strip())
        if match:
            levels[round(float(match.group(1)), 3)] = float(match.group(2))
    if carriers or levels:
        wanted = sorted(CARRIERS_GHZ[:carriers])
        if sorted(levels) != wanted or min(levels.values()) <= 0:
            raise SearchError(f"the tail search read carriers {levels}, expected {wanted} with positive levels")
    code = found["code_tail"]
    if code != int(code) or not 0 <= code <= 63:
        raise SearchError(f"the tail search ended at code {code}")
    return TailSearch(int(code), found, levels)


def search(header, netlist, folder, vdd, ring_code, tank_code, loads, carriers=0, saturate=True, fixed_code=None):
    """Run the tail search at the ring and tank codes, or only the growth at a fixed tail code. saturate adds a
    quench that saturates the tank, and carriers that many quenches of small carriers."""
    text = deck_text(header, netlist, vdd, ring_code, tank_code, loads, carriers, saturate, fixed_code=fixed_code)
    log_text, _ = spice.run(text, folder, "tail_cal", nodesets=True)
    result = read_log(log_text, carriers, saturate)
    result.tail_path = os.path.join(folder, "tail_growth.txt")
    return result


# CARRIER LOSSES

def channel_loss_db(levels, channel=CHANNEL_GHZ):
    """Gain at the channel against the best carrier, in dB. The best is the vertex of a parabola in dB through
    the highest level and its two neighbours in frequency, or the highest level itself at an end."""
    if channel not in levels:
        raise SearchError(f"no level at {channel} GHz")
    points = sorted(levels.items())
    decibels = [20 * math.log10(level) for _, level in points]
    top = max(range(len(points)), key=lambda k: decibels[k])
    best = decibels[top]
    if 0 < top < len(points) - 1:
        (x0, _), (x1, _), (x2, _) = points[top - 1:top + 2]
        y0, y1, y2 = decibels[top - 1:top + 2]
        denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
        a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
        b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
        c = (x1 * x2 * (x1 - x2) * y0 + x2 * x0 * (x2 - x0) * y1 + x0 * x1 * (x0 - x1) * y2) / denominator
        if a < 0:
            vertex = -b / (2 * a)
            if x0 <= vertex <= x2:
                best = max(best, c - b * b / (4 * a))
    return best - 20 * math.log10(levels[channel])


def detune_loss_db(levels, carriers=DETUNE_GHZ):
    """Worst level against the best over the swept carriers, in dB."""
    missing = [ghz for ghz in carriers if ghz not in levels]
    if missing:
        raise SearchError(f"no level at {missing} GHz")
    chosen = [levels[ghz] for ghz in carriers]
    return 20 * math.log10(max(chosen) / min(chosen))


def main():
    import codes  # the searches before this one live there

    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"tail_cal: environment incomplete: {problem}", file=sys.stderr)
        return 2
    begun = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        codes.report(codes.find(header, netlist, folder, vdd))
    except codes.ERRORS as problem:
        print(f"tail_cal: {problem}", file=sys.stderr)
        return 1
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {(end.ru_utime + end.ru_stime) - (begun.ru_utime + begun.ru_stime):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
