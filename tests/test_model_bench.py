import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model  # noqa: E402


def test_search_figures():
    figures = model.search_figures("search_done = 1\ncode = 25\nfail = 0\ncal_error_pct = 0.50623\n$finish\n")
    assert figures["code"] == 25
    assert figures["cal_error_pct"] == pytest.approx(0.50623)


@pytest.mark.parametrize("text", ["search_done = 0\n", "code = 25\n", ""])
def test_search_figures_unfinished(text):
    with pytest.raises(model.BenchError):
        model.search_figures(text)


def test_window_rows_probabilities():
    sigma = 1e-3
    threshold = sigma * math.sqrt(2 * math.log(1000))
    ((factor, gain, p_false, p_miss),) = model.window_rows([(1.0, 50.0, 0.0, sigma, threshold, 250)])
    assert (factor, gain) == (1.0, 50.0)
    assert p_false == pytest.approx(1e-3)
    assert p_miss == pytest.approx(1 - 1e-3, rel=1e-3)


def test_columns_differ():
    assert not model.columns_differ([1e9, 2e9], [1e9, 2e9])
    assert model.columns_differ([1e9, 2e9], [1e9, 2.1e9])


def test_detector_deck_bursts_and_measures():
    bursts = [[(-10.0, 0.0), (0.0, 0.01 * k), (12.0, 0.02 * k), (30.0, 0.0)] for k in range(1, 4)]
    text = model.detector_deck("h.spice", "c.spice", 1.8, bursts, 11.8)
    lines = text.splitlines()
    assert lines[1] == ".include h.spice"
    assert text.count(".meas tran level") == 3
    # the last burst's on-phase starts at 100 + 2 x 80 ns, its clock 11.8 ns later and its baseline 5 ns before
    assert "after2 find par('v(dout)-v(rout)') at=271.800n" in text
    assert "before2 find par('v(dout)-v(rout)') at=255.000n" in text
    assert "+ 272.000n 0.06" in lines
    assert text.rstrip().endswith(".end")


def test_detector_bursts_reach_their_peaks():
    grid = numpy.arange(model.WINDOW_FIRST_NS, 30.0, model.STEP_NS)
    tail = numpy.where((grid > 0) & (grid < 11), 2.0, 0.0)
    growth = {"tail_ma": list(tail), "istart_ma": 1.0, "alpha": 1.0, "decay_per_ns": 0.75, "a1_v": 0.8,
              "clock_ns": 11.8, "amp_v": 0.8}
    peaks, bursts = model.detector_bursts(growth, peaks_mv=(10, 100, 500))
    assert peaks[:2] == [10, 100] and peaks[2] == pytest.approx(0.98 * 0.4 * 1e3)
    for peak, burst in zip(peaks, bursts):
        assert max(v for _, v in burst) == pytest.approx(peak * 1e-3, rel=2e-2)


def test_sensitivity_known_answer():
    # A seed of 6.8 sigma above a threshold of 3.72 sigma misses about 1e-3 of the time; 6 dB less
    # seed at the same moments misses far more, so the level lies between -66 and -60 dBm.
    sigma = 1e-4
    threshold = sigma * math.sqrt(2 * math.log(1000)) * 1.01
    found = model.sensitivity_dbm((1.0, 43.0, 12 * sigma, sigma, threshold, 250))
    assert -66 < found < -60
    louder = model.sensitivity_dbm((1.0, 43.0, 24 * sigma, sigma, threshold, 250))
    assert louder == pytest.approx(found - 20 * math.log10(2), abs=0.01)


def test_sensitivity_none_when_noise_alone_fails():
    sigma = 1e-4
    assert model.sensitivity_dbm((1.0, 43.0, 12 * sigma, sigma, 2 * sigma, 250)) is None


def test_other_header_moves_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.param mc_mm_switch=0\n.temp -20\n")
    path = model.other_header(str(header), 85.0, tmp_path / "drift")
    assert open(path).read().splitlines() == ["* ss_cold", ".param mc_mm_switch=0", ".temp 85"]
    header.write_text("* no temperature\n")
    with pytest.raises(model.BenchError):
        model.other_header(str(header), 85.0, tmp_path / "again")


def test_params_text_of_the_ring():
    text = model.params_text([100.0 + k for k in range(64)])
    assert "63: return 1.630000000e+02;" in text
    assert "localparam int SEED = 1;" in text


def test_noise_deck_holds_the_source_at_290_kelvin(monkeypatch):
    decks = []

    def stop(text, folder, name):
        decks.append(text)
        raise model.BenchError("stopped")

    monkeypatch.setattr(model.spice, "run", stop)
    with pytest.raises(model.BenchError):
        model.noise_bench("h.spice", "c.spice", 1.62, 85.0, "unused", 11)
    assert ".param source_dtemp=-68.1500" in decks[0].splitlines()
    lines = decks[0].splitlines()
    assert lines[-2:] == [".param tank_code=11", ".end"]
    assert "Rsource emf ant 50 dtemp={source_dtemp}" in decks[0].splitlines()
