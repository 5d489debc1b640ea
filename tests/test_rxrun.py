import os
import re
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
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


@pytest.mark.parametrize("rising", [True, False])
def test_an_edge_of_the_asked_direction_sits_on_the_crossing(rising):
    line = rxrun.ripple_supply(VDD, 328.4e-9, rising, 150e-9, 1.5e-6)
    on = [edge for edge in edges(line) if abs(edge[0] - 328.4e-9) < 1e-12]
    assert len(on) == 1
    assert on[0][1] is rising
    assert abs(on[0][2]) == pytest.approx(0.1)
    assert on[0][3] == pytest.approx(1e-9)


def test_edges_are_24_mhz_with_100_mv_and_centred_on_vdd():
    line = rxrun.ripple_supply(VDD, 412.0e-9, True, 150e-9, 1.5e-6)
    found = edges(line)
    middles = [edge[0] for edge in found]
    gaps = [later - earlier for earlier, later in zip(middles, middles[1:])]
    assert gaps == pytest.approx([1 / 48e6] * len(gaps))
    levels = {round(volts, 4) for _, volts in points(line)[2:]}
    assert levels == {1.75, 1.85}
    assert all(first[1] != second[1] for first, second in zip(found, found[1:]))


def test_supply_holds_vdd_until_the_ripple_starts():
    line = rxrun.ripple_supply(VDD, 328.4e-9, False, 150e-9, 1.5e-6)
    pairs = points(line)
    assert pairs[0] == (0.0, VDD)
    assert pairs[1][1] == VDD
    assert 150e-9 <= pairs[1][0] < 150e-9 + 1 / 48e6
    assert pairs[-1][0] > 1.5e-6 - 1 / 48e6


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
