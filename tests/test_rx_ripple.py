import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import rx_ripple  # noqa: E402
import rxmeasure  # noqa: E402
import rxrun  # noqa: E402

VDD = 1.8
HALF = 1 / 48e6
STEP = 20e-12


def ramp(time, centre, width):
    return numpy.clip((time - centre) / width + 0.5, 0, 1)


def ripple_run(offsets=(0.3e-9, -0.2e-9), directions=(False, True), held_shift=(0.0, 0.0)):
    """A record of the stand-in receiver: start-up crossings every 100 ns, qclk 11 ns after each, the
    pattern's envelope, and the supply wave re-aligned onto bits 1 and 7 with the edges offset as given."""
    time = numpy.arange(0, 1.45e-6, STEP)
    crossings = [19e-9 + 100e-9 * n for n in range(15)]
    first = crossings.index(219e-9)
    tail = sum(ramp(time, c, 3e-9) - ramp(time, c + 9e-9, 1e-9) for c in crossings) * 0.9
    qclk = sum(ramp(time, c + 11e-9, 0.1e-9) - ramp(time, c + 61e-9, 0.1e-9) for c in crossings) * VDD
    envelope = numpy.zeros_like(time)
    for position, bit in enumerate(rxmeasure.PATTERN):
        if bit == "1":
            centre = crossings[first + position]
            envelope += ramp(time, centre - 50e-9, 0.5e-9) - ramp(time, centre + 50e-9, 0.5e-9)

    targets = [crossings[first + position] - offset for (position, _), offset in zip(rx_ripple.TARGETS, offsets)]
    edges, rising = [150.5e-9], [True]
    for target, up in zip(targets, directions):
        while edges[-1] + HALF < target - 10e-9 or rising[-1] == up:
            edges.append(edges[-1] + HALF)
            rising.append(not rising[-1])
        edges.append(target)
        rising.append(up)
    while edges[-1] + HALF < time[-1]:
        edges.append(edges[-1] + HALF)
        rising.append(not rising[-1])
    supply = numpy.full_like(time, VDD)
    for number, (edge, up) in enumerate(zip(edges, rising)):
        supply += (1 if up else -1) * (0.05 if number == 0 else 0.1) * ramp(time, edge, 1e-9)

    table = {"time": time, "v(sup)": supply, "v(qclk)": qclk, "v(envelope)": envelope, "v(xrx.tail)": tail}
    for number, (target, shift) in enumerate(zip(targets, held_shift), start=1):
        table[f"v(edge{number}_ns)"] = numpy.full_like(time, (target + shift) * 1e9)
    return table, targets, edges


def test_offsets_and_gaps_of_both_target_edges():
    table, targets, edges = ripple_run()
    found = rx_ripple.target_edges(table, VDD)
    for (edge, gap, offset), target, expected in zip(found, targets, (0.3e-9, -0.2e-9)):
        assert edge == pytest.approx(target, abs=2e-12)
        assert offset == pytest.approx(expected, abs=5e-12)
        assert gap == pytest.approx(target - edges[edges.index(target) - 1], abs=2e-12)


def test_an_edge_away_from_its_held_time_fails():
    table, _, _ = ripple_run(held_shift=(0.0, 1e-9))
    with pytest.raises(rxmeasure.MeasurementError):
        rx_ripple.target_edges(table, VDD)


def test_an_edge_of_the_wrong_direction_fails():
    table, _, _ = ripple_run(directions=(True, True))
    with pytest.raises(rxmeasure.MeasurementError):
        rx_ripple.target_edges(table, VDD)


def test_a_run_that_ends_before_the_second_target_fails():
    table, _, _ = ripple_run()
    keep = table["time"] < 800e-9
    table = {name: values[keep] for name, values in table.items()}
    with pytest.raises(rxmeasure.MeasurementError):
        rx_ripple.target_edges(table, VDD)


def test_the_ripple_deck_names_the_vectors_the_bench_reads():
    lines = rxrun.ripple_supply(VDD, rx_ripple.TARGETS)
    for vector in rx_ripple.EDGE_VECTORS:
        node = vector[2:-1]
        assert any(line.startswith(f"C{node} {node} ") for line in lines)
