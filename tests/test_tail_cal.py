import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tail_cal  # noqa: E402

FIGURES = "\n".join(f"{name} = {value}" for name, value in zip(tail_cal.FIGURES, [31, 42.58, 0.6855, 0.768, 1.89, 2.41,
                                                                                  0.367, 0.68, 7.44, 2.75, 11.2, 11.8,
                                                                                  936.8, 1.80, 636.7, 0.0017]))


def levels_of(centre_ghz, width_ghz=0.1):
    """Carrier levels of a Gaussian selectivity in dB: -a (f - centre)^2."""
    return {ghz: 10 ** (-((ghz - centre_ghz) / width_ghz) ** 2 / 20) for ghz in tail_cal.DETUNE_GHZ}


# CARRIER LOSSES

def test_channel_loss_of_a_centred_response_is_zero():
    assert tail_cal.channel_loss_db(levels_of(2.44)) == pytest.approx(0.0, abs=1e-9)


def test_channel_loss_finds_the_vertex_between_points():
    # a parabola in dB is fitted exactly: 10 MHz off a 100 MHz width costs 0.01 of the curvature
    assert tail_cal.channel_loss_db(levels_of(2.45)) == pytest.approx(((2.44 - 2.45) / 0.1) ** 2, rel=1e-6)
    assert tail_cal.channel_loss_db(levels_of(2.43)) == pytest.approx(((2.44 - 2.43) / 0.1) ** 2, rel=1e-6)


def test_channel_loss_at_an_end_takes_the_end():
    levels = levels_of(2.70)
    expected = 20 * math.log10(levels[2.58] / levels[2.44])
    assert tail_cal.channel_loss_db(levels) == pytest.approx(expected)


def test_channel_loss_needs_the_channel():
    levels = levels_of(2.44)
    del levels[2.44]
    with pytest.raises(tail_cal.SearchError):
        tail_cal.channel_loss_db(levels)


def test_detune_loss_in_both_orders():
    rising = {ghz: 1.0 + k for k, ghz in enumerate(tail_cal.DETUNE_GHZ)}
    falling = {ghz: 5.0 - k for k, ghz in enumerate(tail_cal.DETUNE_GHZ)}
    assert tail_cal.detune_loss_db(rising) == pytest.approx(20 * math.log10(5))
    assert tail_cal.detune_loss_db(falling) == pytest.approx(20 * math.log10(5))
    del rising[2.30]
    with pytest.raises(tail_cal.SearchError):
        tail_cal.detune_loss_db(rising)


# LOG

def test_read_log_known_answer():
    carriers = "\n".join(f"carrier_{k} ghz {ghz} level {0.5 + k} mV" for k, ghz in enumerate(tail_cal.CARRIERS_GHZ))
    found = tail_cal.read_log(FIGURES + "\namp_v = 0.76\n" + carriers, carriers=5)
    assert found.code == 31
    assert found.figures["gain_db"] == 42.58
    assert found.carriers[2.44] == 1.5
    three = "\n".join(carriers.split("\n")[:3])
    assert sorted(tail_cal.read_log(FIGURES + "\n" + three, carriers=3, saturate=False).carriers) == [2.37, 2.44, 2.51]
    with pytest.raises(tail_cal.SearchError):
        tail_cal.read_log(FIGURES + "\n" + three, carriers=0, saturate=False)


def test_read_log_missing_figure_fails():
    with pytest.raises(tail_cal.SearchError):
        tail_cal.read_log(FIGURES.replace("gain_db", "gain"), carriers=False, saturate=False)
    with pytest.raises(tail_cal.SearchError):
        tail_cal.read_log(FIGURES, carriers=False)


def test_read_log_needs_every_carrier():
    carriers = "\n".join(f"carrier_{k} ghz {ghz} level 1.0 mV" for k, ghz in enumerate(tail_cal.CARRIERS_GHZ[:4]))
    with pytest.raises(tail_cal.SearchError):
        tail_cal.read_log(FIGURES + "\n" + carriers, carriers=5, saturate=False)


def test_read_log_refuses_a_code_outside_the_range():
    with pytest.raises(tail_cal.SearchError):
        tail_cal.read_log(FIGURES.replace("code_tail = 31", "code_tail = 64"), carriers=False, saturate=False)


# DECK

def test_deck_text_sets_the_codes_and_loads(tmp_path):
    loads = tail_cal.Loads(80.5, 39.9, 81.8, 38.1)
    text = tail_cal.deck_text("h.spice", "n.spice", 1.8, 25, 6, loads, carriers=3, saturate=False, fixed_code=40)
    lines = text.splitlines()
    assert lines[-1] == ".end"
    assert ".param code=25" in lines
    assert ".param tank_code=6 target_db=43 carriers=3 saturate=0 fixed_code=40" in lines
    assert ".param load_p_ff=80.5 load_n_ff=81.8 load_p_us=39.9 load_n_us=38.1" in lines


def test_deck_text_refuses_a_fixed_code_outside_the_range():
    with pytest.raises(tail_cal.SearchError):
        tail_cal.deck_text("h", "n", 1.8, 25, 6, tail_cal.Loads(1, 1, 1, 1), carriers=0, fixed_code=64)
    with pytest.raises(tail_cal.SearchError):
        tail_cal.deck_text("h", "n", 1.8, 25, 6, tail_cal.Loads(1, 1, 1, 1), carriers=4)


def test_tank_loads_need_every_figure(monkeypatch, tmp_path):
    log = "\n".join(["lna_out_ff = 55", "lna_out_us = 27.8", "det_inp_ff = 25", "det_inp_us = 12",
                     "lna_dummy_ff = 54.9", "lna_dummy_us = 27.4", "det_inn_ff = 25", "det_inn_us = 12"])
    monkeypatch.setattr(tail_cal.spice, "run", lambda text, folder, name: (log, 0.1))
    loads = tail_cal.tank_loads("h", "n", str(tmp_path), 1.8)
    assert loads == tail_cal.Loads(80, 39.8, 79.9, 39.4)
    monkeypatch.setattr(tail_cal.spice, "run", lambda text, folder, name: (log.replace("det_inn_us", "det_inn"), 0.1))
    with pytest.raises(tail_cal.SearchError):
        tail_cal.tank_loads("h", "n", str(tmp_path), 1.8)
