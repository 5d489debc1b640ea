import math
import os
import re
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import rxmeasure  # noqa: E402
import rxrun  # noqa: E402

VDD = 1.8


def points(line):
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def edges(line):
    """Middle, direction and size of every change of level."""
    found = []
    pairs = points(line)
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if v1 != v0:
            found.append(((t0 + t1) / 2, v1 > v0, v1 - v0, t1 - t0))
    return found


# RIPPLE EDGES

HALF = 1 / 48e6


def square(centres, rising_first=True, width=1e-9, step=1e-11, stop=None):
    """A table holding VDD until the first edge and then 1 ns, 100 mV edges at the given centres."""
    stop = stop or centres[-1] + 30e-9
    time = numpy.arange(0, stop, step)
    level = numpy.zeros_like(time)
    sign = 1 if rising_first else -1
    for number, centre in enumerate(centres):
        ramp = numpy.clip((time - centre) / width + 0.5, 0, 1)
        size = 0.05 if number == 0 else 0.1
        level += sign * size * ramp
        sign = -sign
    return {"time": time, "v(sup)": VDD + level}


def test_edges_of_a_regular_square_are_found_with_their_directions():
    centres = [150.5e-9 + k * HALF for k in range(12)]
    found, rising = rxrun.ripple_edges(square(centres), VDD)
    assert found == pytest.approx(centres[1:], abs=2e-12)
    assert list(rising) == [k % 2 == 0 for k in range(1, 12)]


def test_a_realigned_gap_passes_only_at_a_target():
    centres = [150.5e-9 + k * HALF for k in range(6)]
    centres += [centres[-1] + 37.2e-9 + k * HALF for k in range(6)]
    with pytest.raises(rxmeasure.MeasurementError):
        rxrun.ripple_edges(square(centres), VDD)
    found, _ = rxrun.ripple_edges(square(centres), VDD, [centres[6]])
    assert found[5] - found[4] == pytest.approx(37.2e-9, abs=2e-12)


def test_a_step_without_its_1_ns_edge_fails():
    centres = [150.5e-9 + k * HALF for k in range(8)]
    with pytest.raises(rxmeasure.MeasurementError):
        rxrun.ripple_edges(square(centres, width=0.05e-9), VDD)
    with pytest.raises(rxmeasure.MeasurementError):
        rxrun.ripple_edges(square(centres, width=2e-9), VDD)


def test_a_square_of_the_wrong_size_fails():
    table = square([150.5e-9 + k * HALF for k in range(8)])
    table["v(sup)"] = VDD + 2 * (table["v(sup)"] - VDD)
    with pytest.raises(rxmeasure.MeasurementError):
        rxrun.ripple_edges(table, VDD)


def test_a_quiet_supply_fails():
    with pytest.raises(rxmeasure.MeasurementError):
        rxrun.ripple_edges({"time": numpy.linspace(0, 1e-6, 1000), "v(sup)": numpy.full(1000, VDD)}, VDD)


def test_ripple_targets_must_follow_the_first_bit_in_order():
    for targets in ((), ((0, True),), ((7, True), (1, False)), ((3, True), (3, False))):
        with pytest.raises(rxrun.SimulationError):
            rxrun.ripple_supply(VDD, targets)


# RIPPLE TIMING IN NGSPICE

def synthetic_run(tmp_path, period_ns, first_ns, targets):
    """The ripple lines on a stand-in receiver whose tapa rises every period and whose tail gate crosses
    0.45 V 2.25 ns later, with the count stepping 50 ns after each rise from 150 ns on."""
    skipped = math.ceil((150 - first_ns) / period_ns)
    lines = ["* ripple timing", ".param vdd=1.8",
             ".subckt stand_in port", "Rport port 0 1k",
             f"Vtapa tapa 0 pulse(0 1.8 {first_ns}n 0.1n 0.1n 50n {period_ns}n)",
             f"Vtail tail 0 pulse(0 0.9 {first_ns + 0.8}n 3n 1n 8n {period_ns}n)", ".ends",
             "Xrx port stand_in",
             f"Bcount count 0 V=max(0, floor((time*1e9-{first_ns}-50)/{period_ns})+1-{skipped})",
             *rxrun.ripple_supply(VDD, targets),
             ".tran 20p 1.4u 0 20p", ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata rx.dat v(sup) v(count) v(xrx.tail) "
             + " ".join(f"v(edge{number}_ns)" for number in range(1, len(targets) + 1)), ".endc", ".end", ""]
    path = tmp_path / "ripple.sp"
    path.write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", "ripple.sp"], cwd=tmp_path, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                   check=True)
    return rxmeasure.read_table(str(tmp_path / "rx.dat"), ["v(sup)", "v(count)", "v(xrx.tail)"])


@pytest.mark.parametrize("period_ns, first_ns", [(100.4, 17.3), (98.7, 60.0), (101.3, 33.1)])
def test_each_target_edge_sits_on_its_bits_start_up(tmp_path, period_ns, first_ns):
    targets = ((1, False), (7, True))
    table = synthetic_run(tmp_path, period_ns, first_ns, targets)
    held = [table[f"v(edge{number}_ns)"][-1] * 1e-9 for number in (1, 2)]
    centres, rising = rxrun.ripple_edges(table, VDD, held)
    starts = rxmeasure.crossings(table["time"], table["v(xrx.tail)"], 0.45)
    for (position, up), edge in zip(targets, held):
        index = int(abs(centres - edge).argmin())
        assert centres[index] == pytest.approx(edge, abs=20e-12)
        assert bool(rising[index]) is up
        assert abs(starts - edge).min() < 50e-12
        assert rxmeasure.sample(table["time"], table["v(count)"], edge) == pytest.approx(rxrun.bit_count(position))
        assert 9e-9 < centres[index] - centres[index - 1] < 10e-9 + 2 * HALF


def test_deck_takes_the_code_and_the_supply(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\nVsup sup 0 {vdd}\n.param code=30\n.end\n")
    text = rxrun.deck_text("head.spice", "cells.spice", 1.62, 41, supply="Vsup sup 0 pwl(0 1.62)", template=str(template))
    lines = text.split("\n")
    assert lines[0] == "* title"
    assert "Vsup sup 0 pwl(0 1.62)" in lines and "Vsup sup 0 {vdd}" not in lines
    assert lines.index(".param code=41") > lines.index(".param code=30")
    assert ".param vdd=1.62" in lines
    assert not any("prf_dbm" in line for line in lines)


def test_deck_takes_the_rf_level_after_the_bench_default(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\nVsup sup 0 {vdd}\n.param code=30 prf_dbm=-60\n.end\n")
    lines = rxrun.deck_text("head.spice", "cells.spice", 1.8, 27, power_dbm=-57, template=str(template)).split("\n")
    assert lines.index(".param prf_dbm=-57") > lines.index(".param code=30 prf_dbm=-60")


def test_deck_without_its_supply_line_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\nVdd vdd 0 {vdd}\n.end\n")
    with pytest.raises(rxrun.SimulationError):
        rxrun.deck_text("head.spice", "cells.spice", 1.8, 27, supply="Vsup sup 0 1.8", template=str(template))


# PATTERN AND EXTRA LINES

def bit_at(line, count):
    numbers = [float(word) for word in re.search(r"pwl\(v\(count\),(.*)\)", line).group(1).replace(",", " ").split()]
    return float(numpy.interp(count, numbers[0::2], numbers[1::2]))


def test_pattern_line_sends_each_bit_at_its_count():
    line = rxrun.pattern_line("1001110")
    assert [bit_at(line, count) for count in range(0, 10)] == [0, 1, 0, 0, 1, 1, 1, 0, 0, 0]
    assert bit_at(line, 200) == 0


def test_pattern_line_matches_the_bench_default():
    with open(rxrun.DECK) as stream:
        default = next(line for line in stream if line.startswith("Bbit"))
    made = rxrun.pattern_line("101110001100")
    for count in numpy.arange(0, 15, 0.25):
        assert bit_at(made, count) == pytest.approx(bit_at(default, count), abs=0.02)


def test_bit_count_is_the_count_that_sends_the_bit():
    pattern = "1001110"
    line = rxrun.pattern_line(pattern)
    assert [bit_at(line, rxrun.bit_count(position)) for position in range(len(pattern))] == [int(bit) for bit in pattern]


def test_a_decided_run_stops_as_the_count_leaves_the_last_bit():
    assert rxrun.decided_count() == pytest.approx(12.6)
    assert rxrun.decided_count("1011") == pytest.approx(4.6)


def test_pattern_line_refuses_other_symbols():
    for pattern in ("", "10x1", "1 0"):
        with pytest.raises(rxrun.SimulationError):
            rxrun.pattern_line(pattern)


def test_deck_takes_a_pattern_and_extra_lines_ahead_of_the_options(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\nBbit bit 0 V=pwl(v(count), 0,0)\n.option klu\n.tran 20p 1u\n.end\n")
    lines = rxrun.deck_text("head.spice", "cells.spice", 1.8, 27, template=str(template), pattern="110",
                            extra=["Bnoise_a a 0 I=0", "Bnoise_b b 0 I=0"]).split("\n")
    assert lines.count(rxrun.pattern_line("110")) == 1
    assert lines.index("Bnoise_a a 0 I=0") < lines.index("Bnoise_b b 0 I=0") < lines.index(".option klu")


def test_deck_without_its_bit_line_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\n.option klu\n.end\n")
    with pytest.raises(rxrun.SimulationError):
        rxrun.deck_text("head.spice", "cells.spice", 1.8, 27, pattern="10", template=str(template))


def test_deck_makes_relative_includes_absolute(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\n.include cells/coils.spice\n.include /abs/x.spice\nVsup sup 0 {vdd}\n.end\n")
    lines = rxrun.deck_text("h.spice", "n.spice", 1.8, 27, template=str(template)).splitlines()
    assert os.path.join(rxrun.spice.ROOT, "cells", "coils.spice") in " ".join(lines)
    assert ".include /abs/x.spice" in lines
    assert ".include cells/coils.spice" not in lines


def test_deck_writes_and_saves_the_asked_vectors(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\n.save v(a)\n.tran 20p 1u\n.control\nrun\nwrdata rx.dat v(a)\n.endc\n.end\n")
    lines = rxrun.deck_text("h.spice", "n.spice", 1.8, 27, template=str(template), written=["v(w)"]).split("\n")
    assert ".save v(a) v(w)" in lines
    assert "wrdata rx.dat v(a) v(w)" in lines


def test_deck_stops_at_the_asked_count_and_saves_it(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\n.save v(a)\n.tran 20p 1u\n.control\nrun\nwrdata rx.dat v(a)\n.endc\n.end\n")
    lines = rxrun.deck_text("h.spice", "n.spice", 1.8, 27, template=str(template), stop_count=2.6).split("\n")
    assert lines.index("stop when v(count) > 2.6") + 1 == lines.index("run")
    assert ".save v(a) v(count)" in lines
    assert "wrdata rx.dat v(a)" in lines


def test_deck_without_a_run_line_cannot_stop(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\n.save v(a)\n.tran 20p 1u\n.end\n")
    with pytest.raises(rxrun.SimulationError):
        rxrun.deck_text("h.spice", "n.spice", 1.8, 27, template=str(template), stop_count=2.6)


def test_deck_without_a_save_line_cannot_write_more(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\n.tran 20p 1u\n.control\nrun\nwrdata rx.dat v(a)\n.endc\n.end\n")
    with pytest.raises(rxrun.SimulationError):
        rxrun.deck_text("h.spice", "n.spice", 1.8, 27, template=str(template), written=["v(w)"])


def test_bench_deck_saves_every_vector_it_writes():
    with open(rxrun.DECK) as stream:
        lines = stream.read().split("\n")
    saved = next(line for line in lines if line.startswith(".save")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    assert saved == written
