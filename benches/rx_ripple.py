"""Receiver at the calibrated code, -57 dBm, with a 24 MHz square on VDD whose edges the ring times onto two silent bits."""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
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
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        code = ring_cal.calibrate(header, netlist, os.path.join(folder, "search"), vdd).code
        text = rxrun.deck_text(header, netlist, vdd, code, supply="\n".join(rxrun.ripple_supply(vdd, TARGETS)),
                               power_dbm=POWER_DBM, written=EDGE_VECTORS, stop_count=rxrun.decided_count())
        path, _ = rxrun.simulate(text, folder, "ripple")
        result = rxmeasure.figures(path, vdd)
        if "zeros_max_mv" not in result:
            raise rxmeasure.MeasurementError("the run decided too few bits for levels")
        edges = target_edges(rxmeasure.read_table(path, rxmeasure.NEEDED + ["v(xrx.tail)", *EDGE_VECTORS]), vdd)
    except (ring_cal.MeasurementError, OSError, rxrun.SimulationError, rxmeasure.MeasurementError) as error:
        print(f"rx_ripple: {error}", file=sys.stderr)
        return 1
    print(f"sent: {result['sent']}")
    print(f"decisions: {result['decisions']}")
    print(f"code = {code}")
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
