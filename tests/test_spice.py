import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402

DECK = """Title
.include h.spice
V1 a 0 1.8
.option klu
.option klu reltol=1e-3
.save v(a)
.tran 20p 1u
.meas tran x find v(a) at=1n
.control
run
wrdata x.dat v(a)
.endc
.end
"""

RAW = """Title: x
Date: now
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(a)\tvoltage
\t1\tv(xrx.xring.ctl)\tvoltage
\t2\ti(v1)\tcurrent
\t3\tv(xrx.xm1#dbody)\tvoltage
Values:
 0\t1.8
\t0.93
\t-1e-3
\t0.5
"""


def test_op_deck_keeps_the_circuit_and_drops_the_analyses():
    lines = spice.op_deck(DECK).split("\n")
    assert "V1 a 0 1.8" in lines
    assert ".option reltol=1e-3" in lines
    assert not any(line.lower().startswith((".save", ".tran", ".meas", ".option klu")) for line in lines)
    assert "write op.raw all" in lines and "run" not in lines


def test_op_deck_needs_a_control_section():
    with pytest.raises(spice.SimulationError):
        spice.op_deck("Title\nV1 a 0 1\n.end\n")


def test_raw_file_known_answer(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    # the current and the model's internal node are left out
    assert spice.read_op_raw(str(path)) == {"a": 1.8, "xrx.xring.ctl": 0.93}


def test_garbled_or_missing_raw_file_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.replace("\t0.93\n", "\tx\n"))
    with pytest.raises(spice.SimulationError):
        spice.read_op_raw(str(path))
    path.write_text(RAW.split("Values:")[0] + "Values:\n 0\t1.8\n")
    with pytest.raises(spice.SimulationError):
        spice.read_op_raw(str(path))
    with pytest.raises(spice.SimulationError):
        spice.read_op_raw(str(tmp_path / "none.raw"))


def test_nodesets_go_before_the_end():
    assert spice.nodeset_lines({"b": 0.5, "a": 1.8}, per_line=1) == [".nodeset v(a)=1.8", ".nodeset v(b)=0.5"]
    text = spice.with_nodesets(DECK.replace("V1 a 0 1.8", "R1 a 0 1k"), {"b": 0.5, "a": 1.8}, per_line=1)
    assert text.rstrip().split("\n")[-3:] == [".nodeset v(a)=1.8", ".nodeset v(b)=0.5", ".end"]
    with pytest.raises(spice.SimulationError):
        spice.with_nodesets("Title\nR1 a 0 1\n", {"a": 1.0})


def test_nodesets_leave_out_driven_nodes():
    deck = ("Title\nV1 a 0 1.8\nE1 c 0 a 0 1\nB1 d 0 V=v(a)\nB2 0 e I=1u\nR1 e 0 1k\n"
            ".control\nif 1\nvalue = 2\nend\nendc v x y\n.endc\n.end\n")
    assert spice.driven_nodes(deck) == {"0", "a", "c", "d"}
    text = spice.with_nodesets(deck, {"a": 1.8, "c": 1.8, "d": 1.8, "e": 1e-3})
    assert [line for line in text.split("\n") if line.startswith(".nodeset")] == [".nodeset v(e)=0.001"]


def test_driven_nodes_of_an_included_bench_file(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "count.inc").write_text("Bphase phase 0 V=1\nCphase phase 0 1p\n")
    deck = f"Title\n.include {tmp_path / 'benches' / 'count.inc'}\nR1 a 0 1k\n.end\n"
    assert spice.driven_nodes(deck, root=str(tmp_path)) == {"0", "phase"}


def test_before_end_puts_lines_before_the_closing_end():
    text = spice.before_end("* deck\nR1 a 0 1k\n.end\n", [".param x=1", ".param y=2"])
    assert text.split("\n")[-4:] == [".param x=1", ".param y=2", ".end", ""]


def test_before_end_refuses_a_deck_without_end():
    with pytest.raises(spice.SimulationError):
        spice.before_end("* deck\nR1 a 0 1k\n", [".param x=1"])
