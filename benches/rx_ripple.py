"""Receiver at the calibrated code, -57 dBm, with a 24 MHz square on VDD timed onto a silent bit's quiet start-up."""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_cal  # noqa: E402
import rxmeasure  # noqa: E402
import rxrun  # noqa: E402

POWER_DBM = -57
PROBE_STOP = 480e-9  # past the clock edge of the first silent bit at every corner
RIPPLE_START = 150e-9
RUN_STOP = 1.5e-6
SILENT_BIT = rxmeasure.PATTERN.index("0")
# The probe ends once the bit count passes the silent bit's (count = bit + 1), 39 ns after the clock
# edge that decides that bit.
PROBE_STOP_COUNT = SILENT_BIT + 1.6


def silent_crossing(path, vdd):
    """Start-up crossing of the first silent bit of the pattern, from a run without ripple."""
    table = rxmeasure.read_table(path, rxmeasure.NEEDED)
    edges = rxmeasure.judged_edges(table, vdd)
    if len(edges) <= SILENT_BIT:
        raise rxmeasure.MeasurementError("the probe run ended before the first silent bit")
    crossings = rxrun.startup_crossings(path)
    earlier = crossings[crossings < edges[SILENT_BIT]]
    if not len(earlier) or edges[SILENT_BIT] - earlier[-1] > 40e-9:
        raise rxmeasure.MeasurementError("no start-up crossing within 40 ns before the silent bit's clock edge")
    return earlier[-1]


def edge_offset(path, crossing):
    """The run's own start-up crossing nearest the supply edge, less the edge's time."""
    crossings = rxrun.startup_crossings(path)
    if not len(crossings):
        raise rxmeasure.MeasurementError("the ripple run has no start-up crossing")
    return crossings[abs(crossings - crossing).argmin()] - crossing


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        code = ring_cal.calibrate(header, netlist, os.path.join(folder, "search"), vdd).code
        # The probe keeps the ripple runs' step, because the ring's start moved by up to 9 ns at a 100 ps
        # step. The edge itself moves the start-up a little, so each ripple run prints its own offset.
        quiet = rxrun.deck_text(header, netlist, vdd, code, tstop=PROBE_STOP, power_dbm=POWER_DBM,
                                stop_count=PROBE_STOP_COUNT)
        probe, _ = rxrun.simulate(quiet, folder, "probe")
        crossing = silent_crossing(probe, vdd)
        offsets = {}
        totals = {"errors": 0, "false_ones": 0}
        zeros, ones = [], []
        for polarity, rising in (("rise", True), ("fall", False)):
            supply = rxrun.ripple_supply(vdd, crossing, rising, RIPPLE_START, RUN_STOP)
            text = rxrun.deck_text(header, netlist, vdd, code, supply=supply, power_dbm=POWER_DBM)
            path, _ = rxrun.simulate(text, folder, f"ripple_{polarity}")
            result = rxmeasure.figures(path, vdd)
            offsets[polarity] = edge_offset(path, crossing)
            print(f"{polarity} edge sent: {result['sent']}")
            print(f"{polarity} edge decisions: {result['decisions']}")
            totals["errors"] += result["errors"]
            totals["false_ones"] += result["false_ones"]
            if "zeros_max_mv" not in result:
                raise rxmeasure.MeasurementError(f"the {polarity} edge run decided too few bits for levels")
            zeros.append(result["zeros_max_mv"])
            ones.append(result["ones_min_mv"])
    except (ring_cal.MeasurementError, OSError, rxrun.SimulationError, rxmeasure.MeasurementError) as error:
        print(f"rx_ripple: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"errors = {totals['errors']}")
    print(f"false_ones = {totals['false_ones']}")
    print(f"zeros_max_mv = {max(zeros):.6g}")
    print(f"ones_min_mv = {min(ones):.6g}")
    print(f"silent_crossing_ns = {crossing * 1e9:.4g}")
    for polarity, offset in offsets.items():
        print(f"{polarity}_edge_offset_ns = {offset * 1e9:.3f}")
    print(f"cpu_s = {ring_cal.cpu_seconds(start, resource.getrusage(resource.RUSAGE_CHILDREN)):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
