"""Receiver at the corner's codes: the ring, tank and tail searches first, then the 12-bit pattern at -60 dBm."""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402
import ring_cal  # noqa: E402
import rxmeasure  # noqa: E402
import rxrun  # noqa: E402
import tail_cal  # noqa: E402

DETUNE_CORNERS = ("ss_hot", "ff_cold")


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"rx: environment incomplete: {problem}", file=sys.stderr)
        return 2
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # The detune row reads carriers 140 MHz off the channel at the two corners where it holds.
        wide = os.environ.get("SIGNOFF_CORNER") in DETUNE_CORNERS
        carriers = len(tail_cal.CARRIERS_GHZ) if wide else tail_cal.CHANNEL_CARRIERS
        found = codes.find(header, netlist, folder, vdd, carriers=carriers)
        codes.report(found)
        text = rxrun.deck_text(header, netlist, vdd, found.ring_code, found.tank_code, found.tail_code,
                               stop_count=rxrun.decided_count())
        path, _ = rxrun.simulate(text, folder, "rx")
        result = rxmeasure.figures(path, vdd)
    except (*codes.ERRORS, rxrun.SimulationError, rxmeasure.MeasurementError) as error:
        print(f"rx: {error}", file=sys.stderr)
        return 1
    rxmeasure.report(result)
    print(f"cpu_s = {ring_cal.cpu_seconds(start, resource.getrusage(resource.RUSAGE_CHILDREN)):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
