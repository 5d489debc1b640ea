"""Receiver at the corner's codes, -57 dBm, with a 24 MHz square on VDD whose edges the ring times onto two silent bits."""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402
import ring_cal  # noqa: E402
import rxmeasure  # noqa: E402
import rxrun  # noqa: E402

POWER_DBM = -57

# The square wave starts at 150 ns with a 1 ns rising half step from VDD and runs at 24 MHz. The ring
# re-aligns its phase in the run, once for each target bit. The target edge is centred at the bit's tapa
# rise plus the delay from tapa's rise to the tail gate's 0.45 V crossing in the on-phase before, which
# puts it on the bit's own start-up crossing. The count steps to the bit about 50 ns before that crossing,
# and from then on the wave keeps its last edge into the target's starting level that is centred at least
# 10 ns before the count step plus 50 ns, holds that level and drops every later edge until the target
# edge. So one gap before each target edge lies between about 10 and 52 ns instead of 20.83 ns, and the
# wave runs on at 24 MHz from the target edge.
TARGETS = ((1, False), (7, True))
NAMES = {False: "fall", True: "rise"}
EDGE_VECTORS = [f"v(edge{number}_ns)" for number in range(1, len(TARGETS) + 1)]
TAP_VECTORS = ["v(xrx.tapb)"]


def on_phases(table, vdd, start=rxrun.RIPPLE_START):
    """Lengths of the on-phases that begin after start: tapa rising through VDD/2 to tapb rising through it."""
    time = table["time"]
    rises_a = rxmeasure.crossings(time, table["v(xrx.tapa)"], vdd / 2)
    rises_b = rxmeasure.crossings(time, table["v(xrx.tapb)"], vdd / 2)
    found = []
    for rise in rises_a[rises_a > start]:
        later = rises_b[rises_b > rise]
        if len(later) and later[0] - rise < 30e-9:
            found.append(float(later[0] - rise))
    if len(found) < 3:
        raise rxmeasure.MeasurementError(f"{len(found)} on-phases under the square wave, at least 3 needed")
    return found


def spread_pct(values):
    """Half the span of the values over their middle, in percent."""
    low, high = min(values), max(values)
    if not low > 0:
        raise rxmeasure.MeasurementError("an on-phase that is not positive")
    return 100 * (high - low) / (high + low)


def target_edges(table, vdd):
    """Per target: the edge's time, the gap before it and its offset to the bit's own start-up crossing."""
    held = [float(table[name][-1]) * 1e-9 for name in EDGE_VECTORS]
    centres, directions = rxrun.ripple_edges(table, vdd, held)
    clock = rxmeasure.judged_edges(table, vdd)
    starts = rxrun.tail_crossings(table)
    found = []
    for (position, rising), edge in zip(TARGETS, held):
        index = int(abs(centres - edge).argmin())
        if abs(centres[index] - edge) > 50e-12 or directions[index] != rising or index == 0:
            raise rxmeasure.MeasurementError(f"no {NAMES[rising]} supply edge at the held time {edge * 1e9:.3f} ns")
        if len(clock) <= position:
            raise rxmeasure.MeasurementError(f"the run ended before bit {position}")
        earlier = starts[starts < clock[position]]
        if not len(earlier) or clock[position] - earlier[-1] > 40e-9:
            raise rxmeasure.MeasurementError(f"bit {position} has no start-up crossing within 40 ns before its clock edge")
        found.append((centres[index], centres[index] - centres[index - 1], earlier[-1] - centres[index]))
    return found


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"rx_ripple: environment incomplete: {problem}", file=sys.stderr)
        return 2
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        found = codes.find(header, netlist, folder, vdd)
        text = rxrun.deck_text(header, netlist, vdd, found.ring_code, found.tank_code, found.tail_code,
                               supply="\n".join(rxrun.ripple_supply(vdd, TARGETS)), power_dbm=POWER_DBM,
                               written=EDGE_VECTORS + TAP_VECTORS, stop_count=rxrun.decided_count())
        path, _ = rxrun.simulate(text, folder, "ripple")
        result = rxmeasure.figures(path, vdd)
        if "zeros_max_mv" not in result:
            raise rxmeasure.MeasurementError("the run decided too few bits for levels")
        table = rxmeasure.read_table(path, rxmeasure.NEEDED + ["v(xrx.tail)", *EDGE_VECTORS, *TAP_VECTORS])
        edges = target_edges(table, vdd)
        phases = on_phases(table, vdd)
    except (*codes.ERRORS, rxrun.SimulationError, rxmeasure.MeasurementError) as error:
        print(f"rx_ripple: {error}", file=sys.stderr)
        return 1
    print(f"sent: {result['sent']}")
    print(f"decisions: {result['decisions']}")
    print(f"code = {found.ring_code}")
    print(f"tank_code = {found.tank_code}")
    print(f"tail_code = {found.tail_code}")
    print(f"onphase_min_ns = {min(phases) * 1e9:.3f}")
    print(f"onphase_max_ns = {max(phases) * 1e9:.3f}")
    print(f"onphase_spread_pct = {spread_pct(phases):.3f}")
    for name in ("errors", "false_ones", "zeros_max_mv", "ones_min_mv"):
        print(f"{name} = {result[name]:.6g}")
    for (position, rising), (edge, gap, offset) in zip(TARGETS, edges):
        print(f"{NAMES[rising]}_edge_bit = {position}")
        print(f"{NAMES[rising]}_edge_ns = {edge * 1e9:.4g}")
        print(f"{NAMES[rising]}_edge_gap_ns = {gap * 1e9:.3f}")
        print(f"{NAMES[rising]}_edge_offset_ns = {offset * 1e9:.3f}")
    print(f"cpu_s = {ring_cal.cpu_seconds(start, resource.getrusage(resource.RUSAGE_CHILDREN)):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
