"""Receiver at the corner's calibrated code: ring search first, then the 12-bit pattern at -60 dBm."""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_cal  # noqa: E402
import rxmeasure  # noqa: E402
import rxrun  # noqa: E402


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        code = ring_cal.calibrate(header, netlist, os.path.join(folder, "search"), vdd).code
        text = rxrun.deck_text(header, netlist, vdd, code, stop_count=rxrun.decided_count())
        path, _ = rxrun.simulate(text, folder, "rx")
        result = rxmeasure.figures(path, vdd)
    except (ring_cal.MeasurementError, OSError, rxrun.SimulationError, rxmeasure.MeasurementError) as error:
        print(f"rx: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    rxmeasure.report(result)
    print(f"cpu_s = {ring_cal.cpu_seconds(start, resource.getrusage(resource.RUSAGE_CHILDREN)):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
