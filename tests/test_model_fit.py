import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model_fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# READING

def test_columns_read(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" 1 2\n3 4\n\n5 6\n")
    assert model_fit.read_columns(str(path), 2).tolist() == [[1, 2], [3, 4], [5, 6]]


@pytest.mark.parametrize("text", ["1 2\n3 4\n5\n", "1 2\n3 x\n5 6\n", "1 2\n3 nan\n5 6\n", "1 2\n"])
def test_columns_garbled(tmp_path, text):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(str(path), 2)


def test_columns_missing(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(str(tmp_path / "none.txt"), 2)


# RING

def ring(t0, a, b, weights=(1, 2, 4, 8, 16, 32)):
    def units(code):
        return sum(w for bit, w in enumerate(weights) if code >> bit & 1)
    return lambda code: 1 / (t0 + a / (b + units(code)))


def test_ring_periods_follow_the_transfer():
    f = ring(0.02, 10.0, 80.0)
    table = {code: f(code) for code in (0, 1, 2, 4, 8, 16, 32, 63)}
    periods = model_fit.ring_periods_ns(table)
    for code in range(64):
        assert periods[code] == pytest.approx(1e3 / f(code), rel=1e-4)


def test_ring_periods_carry_a_heavy_bit():
    f = ring(0.02, 10.0, 80.0, weights=(1, 2, 4, 8, 16, 40))
    table = {code: f(code) for code in (0, 1, 2, 4, 8, 16, 32, 63)}
    periods = model_fit.ring_periods_ns(table)
    assert periods[33] == pytest.approx(1e3 / f(33), rel=1e-3)
    assert periods[31] > periods[32]


def test_ring_periods_need_every_bit():
    with pytest.raises(model_fit.FitError):
        model_fit.ring_periods_ns({0: 7.0, 1: 7.1, 2: 7.2, 4: 7.4, 8: 7.8, 32: 10.0, 63: 13.0})


# FRONT END

def lorentz(h0, f0, fwhm, density_nv=1.0):
    frequency = numpy.linspace(1.8e9, 3.2e9, 1401)
    transfer = h0 / numpy.sqrt(1 + ((frequency - f0) / (fwhm / 2)) ** 2)
    return frequency, transfer * density_nv * 1e-9, numpy.full(frequency.size, density_nv * 1e-9)


def test_front_end_known_tank():
    found = model_fit.front_end(*lorentz(8.0, 2.40e9, 200e6))
    assert found["h0"] == pytest.approx(8.0, rel=1e-3)
    assert found["fwhm_hz"] == pytest.approx(200e6, rel=1e-2)
    assert found["f0_hz"] == pytest.approx(2.40e9, rel=1e-4)
    assert found["eta_per_s"] == pytest.approx(8.0 * math.pi * 200e6, rel=1e-2)
    assert found["density_v2_hz"] == pytest.approx(1e-18, rel=1e-3)
    assert found["detune_rad_s"] == pytest.approx(2 * math.pi * 40e6, rel=1e-2)


def test_front_end_sign_of_detuning():
    assert model_fit.front_end(*lorentz(8.0, 2.50e9, 200e6))["detune_rad_s"] < 0


def test_front_end_density_weighted_by_the_transfer():
    frequency, output, inputs = lorentz(8.0, 2.44e9, 200e6)
    inputs = inputs * numpy.where(numpy.abs(frequency - 2.44e9) < 50e6, 2.0, 1.0)
    output = output / 1e-9 * inputs
    found = model_fit.front_end(frequency, output, inputs)
    assert 1e-18 < found["density_v2_hz"] < 4e-18


def test_front_end_peak_at_the_edge():
    with pytest.raises(model_fit.FitError):
        model_fit.front_end(*lorentz(8.0, 3.3e9, 200e6))


def test_front_end_garbled():
    frequency, output, inputs = lorentz(8.0, 2.4e9, 200e6)
    output[3] = 0
    with pytest.raises(model_fit.FitError):
        model_fit.front_end(frequency, output, inputs)
    with pytest.raises(model_fit.FitError):
        model_fit.front_end(frequency[::-1], output, inputs)


# OSCILLATOR

def test_tail_window_grid():
    times = numpy.linspace(0, 100e-9, 1001)
    grid, current = model_fit.tail_window(times, times * 1e3, 50e-9, first=-10e-9, last=10e-9, step=1e-9)
    assert grid[0] == pytest.approx(-10e-9)
    assert len(grid) == 21
    assert current[0] == pytest.approx(40e-6)
    assert current[-1] == pytest.approx(60e-6)


def test_tail_window_outside_the_record():
    times = numpy.linspace(0, 100e-9, 1001)
    with pytest.raises(model_fit.FitError):
        model_fit.tail_window(times, times, 95e-9, last=10e-9)


def test_gain_exponent_known_answer():
    # x = 4^alpha for 10 ns from the crossing at 0: the gain is decay (4^alpha - 1) 10 ns
    grid = numpy.arange(-10, 20, 0.05)
    tail = numpy.where((grid > 0) & (grid <= 10), 4.0, 0.0)
    gain = 20 / math.log(10) * 0.75 * (4 ** 0.5 - 1) * 10
    assert model_fit.gain_exponent(grid, tail, 1.0, 0.75, 12.0, gain) == pytest.approx(0.5, rel=1e-3)
    assert model_fit.small_signal_gain_db(grid, tail, 1.0, 0.5, 0.75, 12.0) == pytest.approx(gain, rel=1e-2)
    with pytest.raises(model_fit.FitError):
        model_fit.gain_exponent(grid, tail, 1.0, 0.75, 12.0, 1e7)


def test_envelope_grows_and_saturates():
    grid = numpy.arange(-10, 20, 0.05)
    tail = numpy.where((grid > 0) & (grid <= 10), 4.0, 0.0)
    times, small = model_fit.envelope(grid, tail, 1.0, 0.5, 0.75, 1.0, 12.0, 1e-6)
    assert small.max() == pytest.approx(1e-6 * math.exp(0.75 * 10), rel=0.05)
    _, large = model_fit.envelope(grid, tail, 1.0, 0.5, 0.75, 1.0, 12.0, 1e-2)
    assert large.max() == pytest.approx(1.0, rel=0.05)    # A1 sqrt(x - 1) with x = 2
    assert times[-1] > grid[-1]


def test_seed_for_peak_in_both_directions():
    grid = numpy.arange(-10, 20, 0.05)
    tail = numpy.where((grid > 0) & (grid <= 10), 4.0, 0.0)

    def grow(seed):
        return model_fit.envelope(grid, tail, 1.0, 0.5, 0.75, 1.0, 12.0, seed)[1]

    for peak in (0.01, 0.5):
        assert grow(model_fit.seed_for_peak(peak, grow)).max() == pytest.approx(peak, rel=1e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.seed_for_peak(5.0, grow, high=0.1)


def test_detune_table_follows_the_current():
    table = model_fit.detune_table([0.0, 0.5, 1.0, 2.0], [0.0, 0.5, 1.0, 2.0], (0.5, 2.45e9), (2.0, 2.41e9))
    # 2.45 GHz at 0.5 mA and 2.41 GHz at 2 mA: 2.44 GHz sits 10 MHz under the tank at 0.5 mA
    assert table[1] == pytest.approx(2 * math.pi * -10e6 * 1e-9)
    assert table[3] == pytest.approx(2 * math.pi * 30e6 * 1e-9)
    assert table[0] < table[1] < table[2] < table[3]
    with pytest.raises(model_fit.FitError):
        model_fit.detune_table([0.0], [0.0], (2.0, 2.45e9), (0.5, 2.41e9))


def test_compression_amplitude():
    assert model_fit.compression_amplitude(1.0, 2.0) == pytest.approx(1.0)
    assert model_fit.compression_amplitude(1.2, 5.0) == pytest.approx(0.6)
    with pytest.raises(model_fit.FitError):
        model_fit.compression_amplitude(1.0, 1.0)


# DETECTOR

def test_detector_table_sorted_and_clipped():
    table = model_fit.detector_table([0.4, 0.1, 0.2, 0.8], [0.15, 0.01, 0.05, 0.14])
    assert table == [(0.1, 0.01), (0.2, 0.05), (0.4, 0.15), (0.8, 0.15)]


def test_detector_table_garbled():
    with pytest.raises(model_fit.FitError):
        model_fit.detector_table([0.1, 0.2], [0.01, 0.02])
    with pytest.raises(model_fit.FitError):
        model_fit.detector_table([0.1, 0.1, 0.2], [0.01, 0.02, 0.03])
    with pytest.raises(model_fit.FitError):
        model_fit.detector_table([0.1, 0.2, 0.3], [0.05, 0.04, 0.03])
    with pytest.raises(model_fit.FitError):
        model_fit.detector_table([-0.1, 0.2, 0.3], [0.01, 0.04, 0.05])


def test_decision_level():
    assert model_fit.decision_level(-46.7) == pytest.approx(0.0467)
    with pytest.raises(model_fit.FitError):
        model_fit.decision_level(46.7)


# PROBABILITIES

def test_rayleigh_above():
    sigma = 0.02
    assert model_fit.rayleigh_above(sigma * math.sqrt(2 * math.log(1000)), sigma) == pytest.approx(1e-3)
    assert model_fit.rayleigh_above(0.0, sigma) == 1.0
    with pytest.raises(model_fit.FitError):
        model_fit.rayleigh_above(0.1, 0.0)


def test_rice_without_signal_is_rayleigh():
    assert model_fit.rice_below(0.03, 0.0, 0.02) == pytest.approx(1 - math.exp(-0.03 ** 2 / (2 * 0.02 ** 2)), rel=1e-4)


def test_rice_far_from_zero_is_gaussian():
    assert model_fit.rice_below(1.0 - 3 * 0.01, 1.0, 0.01) == pytest.approx(0.00135, rel=0.05)
    assert model_fit.rice_below(1.0 + 3 * 0.01, 1.0, 0.01) == pytest.approx(1 - 0.00135, rel=1e-3)


def test_rice_garbled():
    with pytest.raises(model_fit.FitError):
        model_fit.rice_below(0.1, 0.1, 0.0)


def window_rows(false_edge, miss_edge):
    rows = []
    for k in range(11):
        factor = 0.5 + 0.1 * k
        gain = 40 + 4 * k
        rows.append((factor, gain, 10 ** (-3 + (factor - false_edge) * 20), 10 ** (-3 - (factor - miss_edge) * 20)))
    return rows


def test_gain_window_edges():
    low_db, high_db, low_factor, high_factor = model_fit.gain_window(window_rows(1.25, 0.75))
    assert low_factor == pytest.approx(0.75, abs=1e-6)
    assert high_factor == pytest.approx(1.25, abs=1e-6)
    assert low_db == pytest.approx(50.0, abs=1e-4)
    assert high_db == pytest.approx(70.0, abs=1e-4)


def test_gain_window_empty():
    assert model_fit.gain_window(window_rows(0.7, 1.2)) is None


def test_gain_window_widest_run_in_both_orders():
    rows = [(1.0, 10, 1.0, 0.0), (2.0, 20, 0.0, 0.0), (3.0, 30, 1.0, 0.0), (4.0, 40, 0.0, 0.0), (5.0, 50, 0.0, 0.0),
            (6.0, 60, 1.0, 0.0)]
    assert model_fit.gain_window(rows)[2:] == pytest.approx((3.0, 6.0), abs=0.02)
    mirrored = [(7.0 - f, 70 - g, p, q) for f, g, p, q in reversed(rows)]
    assert model_fit.gain_window(mirrored)[2:] == pytest.approx((1.0, 4.0), abs=0.02)


def test_gain_window_garbled():
    with pytest.raises(model_fit.FitError):
        model_fit.gain_window([(1.0, 10, 0, 0)])
    with pytest.raises(model_fit.FitError):
        model_fit.gain_window([(2.0, 10, 0, 0), (1.0, 20, 0, 0)])


# MODEL LOG

def test_parse_model_log():
    figures, rows = model_fit.parse_model_log("code = 25\npattern 0 1 1 2.5e-01\nnoisy 0 3 1e-3\nnominal 1 2 3 4 5 6\n"
                                              "model_finished = 1\n")
    assert figures["code"] == 25
    assert rows["pattern"] == [[0, 1, 1, 0.25]]
    assert rows["noisy"] == [[0, 3, 1e-3]]


def test_parse_model_log_unfinished():
    with pytest.raises(model_fit.FitError):
        model_fit.parse_model_log("code = 25\n")
    with pytest.raises(model_fit.FitError):
        model_fit.parse_model_log("pattern 0 1 x\nmodel_finished = 1\n")
