"""The searches a receiver bench runs once at its corner: the ring's DAC, then the tank trim and the tail trim."""

import os
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_cal  # noqa: E402
import spice  # noqa: E402
import tail_cal  # noqa: E402
import tank_cal  # noqa: E402

ERRORS = (ring_cal.MeasurementError, tank_cal.MeasurementError, tail_cal.SearchError, spice.SimulationError, OSError)


@dataclass
class Codes:
    ring: ring_cal.Calibration
    tank: tank_cal.Calibration
    loads: tail_cal.Loads
    tail: tail_cal.TailSearch

    @property
    def ring_code(self):
        return self.ring.code

    @property
    def tank_code(self):
        return self.tank.code

    @property
    def tail_code(self):
        return self.tail.code


def find(header, netlist, folder, vdd, carriers=0):
    """Ring search, tank search, the tank's loads and the tail search, each in its own folder. The receiver
    benches need no saturated quench; carriers is the number of small carriers read at the found codes."""
    ring = ring_cal.calibrate(header, netlist, os.path.join(folder, "search"), vdd)
    tank = tank_cal.calibrate(header, netlist, os.path.join(folder, "tank"), vdd)
    loads = tail_cal.tank_loads(header, netlist, os.path.join(folder, "loads"), vdd)
    tail = tail_cal.search(header, netlist, os.path.join(folder, "tail"), vdd, ring.code, tank.code, loads, carriers,
                           saturate=False)
    return Codes(ring, tank, loads, tail)


def report(codes, stream=sys.stdout):
    """The codes and the figures of their searches."""
    print(f"code = {codes.ring_code}", file=stream)
    print(f"f_mhz = {codes.ring.f_hz / 1e6:.4f}", file=stream)
    print(f"tank_code = {codes.tank_code}", file=stream)
    print(f"tank_f_ghz = {codes.tank.f_hz / 1e9:.5f}", file=stream)
    print(f"tank_error_mhz = {codes.tank.error_hz / 1e6:.2f}", file=stream)
    print(f"tail_code = {codes.tail_code}", file=stream)
    for name in tail_cal.FIGURES:
        if name != "code_tail":
            print(f"{name} = {codes.tail.figures[name]:.6g}", file=stream)
    if codes.tail.carriers:
        for ghz, level in sorted(codes.tail.carriers.items()):
            print(f"carrier {ghz:.2f} GHz: {level:.4g} mV", file=stream)
        print(f"channel_loss_db = {tail_cal.channel_loss_db(codes.tail.carriers):.3f}", file=stream)
        if len(codes.tail.carriers) == len(tail_cal.CARRIERS_GHZ):
            print(f"detune_loss_db = {tail_cal.detune_loss_db(codes.tail.carriers):.3f}", file=stream)
