import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import at_code  # noqa: E402


def test_figures_take_echo_and_measure_lines_in_order():
    log = "\n".join([
        "Note: Starting dynamic gmin stepping",
        "gain_db = 55.5",
        "s11_db              =  -2.474250e+01 at=  2.480000e+09",
        "Total elapsed time (seconds) = 0.687",
        "offset_mv = -3.2e-1",
        "ton_start when v(tapa)=0.9 rise=7",
        "gain_db = 61",
    ])
    assert at_code.figures(log) == [("gain_db", 55.5), ("s11_db", -24.7425), ("offset_mv", -0.32), ("gain_db", 61.0)]


def test_garbled_value_is_not_a_figure():
    assert at_code.figures("gain_db = 5x5\nf_ghz = nan\nx = \n") == []


def test_deck_text_sets_code_and_makes_includes_absolute(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("Block bench\n.include cells/coils.spice\n.include /abs/file.spice\nR1 a 0 1k\n.end\n")
    text = at_code.deck_text(deck, "h.spice", "n.spice", 1.62, 36, tmp_path)
    lines = text.splitlines()
    assert lines[:5] == ["Block bench", ".include h.spice", ".include n.spice", ".param vdd=1.62", ".param code=36"]
    assert f".include {tmp_path / 'cells' / 'coils.spice'}" in lines
    assert ".include /abs/file.spice" in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_deck_text_without_code_sets_none(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("Block bench\nR1 a 0 1k\n.end\n")
    assert ".param code" not in at_code.deck_text(deck, "h", "n", 1.8, None, tmp_path)


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert at_code.main(["deck.py", str(tmp_path / "none.sp")], search=False) == 1


def test_failed_run_raises(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 1e-7'\n")
    fake.chmod(0o755)
    import os
    old = os.environ["PATH"]
    os.environ["PATH"] = f"{tmp_path}:{old}"
    try:
        with pytest.raises(at_code.DeckError):
            at_code.run("Title\n.end\n", tmp_path, "block")
    finally:
        os.environ["PATH"] = old
