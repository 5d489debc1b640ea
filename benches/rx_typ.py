"""Receiver at typical with the DAC and trim codes on pins: the 12-bit pattern at -60 dBm."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rxmeasure  # noqa: E402
import rxrun  # noqa: E402

CODE = 33
TANK_CODE = 6
TAIL_CODE = 31


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"rx_typ: environment incomplete: {problem}", file=sys.stderr)
        return 2
    try:
        text = rxrun.deck_text(header, netlist, vdd, CODE, TANK_CODE, TAIL_CODE, stop_count=rxrun.decided_count())
        path, cpu = rxrun.simulate(text, folder, "rx")
        result = rxmeasure.figures(path, vdd)
    except (OSError, rxrun.SimulationError, rxmeasure.MeasurementError) as error:
        print(f"rx_typ: {error}", file=sys.stderr)
        return 1
    rxmeasure.report(result)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
