import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import rxmeasure  # noqa: E402

VDD = 1.8
PERIOD = 100e-9
STEP = 0.25e-9


# SYNTHETIC RECORDS

def square(time, first_rise, width, period=PERIOD, high=VDD):
    phase = numpy.mod(time - first_rise, period)
    wave = numpy.where((time >= first_rise) & (phase < width), high, 0.0)
    return wave


def record(decisions, pattern=rxmeasure.PATTERN, one_level=0.2, zero_level=0.02, leading=3, stop=None):
    """A receiver record with qclk rising at 100 ns steps, the envelope launched as the bench does."""
    bits = "0" * leading + pattern + "0"
    stop = stop or (len(bits) + 1) * PERIOD
    time = numpy.arange(0, stop, STEP)
    qclk_rise = 60e-9
    qclk = square(time, qclk_rise, PERIOD / 2)
    tapa = square(time, qclk_rise - 10e-9, 10e-9)
    envelope = numpy.zeros_like(time)
    data = numpy.zeros_like(time)
    difference = numpy.zeros_like(time)
    for index, bit in enumerate(bits):
        edge = qclk_rise + index * PERIOD
        crossing = edge - 10e-9
        envelope[(time >= crossing - 50e-9) & (time < crossing + 50e-9)] = float(bit)
        if bit == "1":
            level = one_level
        else:
            level = zero_level
        difference[(time >= crossing) & (time < edge + 20e-9)] = level
        judged = index - leading
        if 0 <= judged < len(pattern):
            decision = decisions[judged]
            value = {"1": VDD, "0": 0.0, "x": VDD / 2}[decision]
            data[(time >= edge + 2e-9) & (time < edge + PERIOD)] = value
    carrier = numpy.sin(2 * math.pi * 2.44e9 * time)
    emf = 632e-6 * envelope * carrier
    return {"time": time, "v(qclk)": qclk, "v(data)": data, "v(envelope)": envelope,
            "v(xrx.det_out)": 0.6 + difference, "v(xrx.rep_out)": numpy.full_like(time, 0.6),
            "v(xrx.tapa)": tapa, "v(ant)": emf / 2, "v(emf)": emf,
            "v(sup)": numpy.full_like(time, VDD), "i(vsup)": numpy.full_like(time, -3e-3),
            "v(vthsrc)": numpy.full_like(time, 1.2), "i(vvth)": numpy.full_like(time, -1e-6)}


def write(table, path):
    names = ["time"] + [name for name in table if name != "time"]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# CROSSINGS

def test_crossings_find_rising_and_falling_edges_apart():
    time = numpy.linspace(0, 1e-6, 10001)
    wave = numpy.sin(2 * math.pi * 5e6 * time)
    rising = rxmeasure.crossings(time, wave, 0.0, rising=True)
    falling = rxmeasure.crossings(time, wave, 0.0, rising=False)
    assert numpy.allclose(numpy.diff(rising), 200e-9, rtol=1e-4)
    assert numpy.allclose(falling[:2], [100e-9, 300e-9], atol=1e-10)
    assert rising[0] == pytest.approx(200e-9, abs=1e-10)


# DECISIONS

def test_clean_pattern_has_no_errors():
    table = record(rxmeasure.PATTERN)
    pattern, decided = rxmeasure.decide(table, VDD)
    assert "".join(decided) == rxmeasure.PATTERN
    assert rxmeasure.count_errors(pattern, decided) == 0


def test_one_flipped_decision_is_one_error_and_a_false_one():
    decisions = list(rxmeasure.PATTERN)
    decisions[1] = "1"
    pattern, decided = rxmeasure.decide(record("".join(decisions)), VDD)
    assert rxmeasure.count_errors(pattern, decided) == 1
    assert rxmeasure.count_false_ones(pattern, decided) == 1


def test_lost_one_is_an_error_but_no_false_one():
    decisions = list(rxmeasure.PATTERN)
    decisions[0] = "0"
    pattern, decided = rxmeasure.decide(record("".join(decisions)), VDD)
    assert rxmeasure.count_errors(pattern, decided) == 1
    assert rxmeasure.count_false_ones(pattern, decided) == 0


def test_decision_between_levels_is_missing():
    decisions = "x" + rxmeasure.PATTERN[1:]
    pattern, decided = rxmeasure.decide(record(decisions), VDD)
    assert decided[0] is None
    assert rxmeasure.count_errors(pattern, decided) == 1


def test_record_cut_short_counts_missing_decisions():
    table = record(rxmeasure.PATTERN, stop=9.5 * PERIOD)
    pattern, decided = rxmeasure.decide(table, VDD)
    assert rxmeasure.count_errors(pattern, decided) == 12 - decided.count("1") - decided.count("0")
    assert decided.count(None) >= 4


def test_no_one_ever_sent_gives_twelve_errors():
    table = record(rxmeasure.PATTERN)
    table["v(envelope)"] = numpy.zeros_like(table["time"])
    pattern, decided = rxmeasure.decide(table, VDD)
    assert rxmeasure.count_errors(pattern, decided) == 12


# LEVELS AND MARGIN

def test_levels_and_margin_have_known_values():
    table = record(rxmeasure.PATTERN, one_level=0.2, zero_level=0.02)
    found = rxmeasure.levels(table, VDD)
    assert found[0] == pytest.approx(0.2, abs=1e-6)
    assert found[1] == pytest.approx(0.02, abs=1e-6)
    assert rxmeasure.margin_db(list(rxmeasure.PATTERN), found) == pytest.approx(20.0, abs=1e-6)


def test_margin_halving_the_ones_loses_six_db():
    table = record(rxmeasure.PATTERN, one_level=0.1, zero_level=0.02)
    found = rxmeasure.levels(table, VDD)
    assert rxmeasure.margin_db(list(rxmeasure.PATTERN), found) == pytest.approx(20 * math.log10(5), abs=1e-6)


def test_margin_takes_the_worst_in_either_order():
    pattern = list("1100")
    assert rxmeasure.margin_db(pattern, [0.3, 0.1, 0.02, 0.01]) == pytest.approx(20 * math.log10(0.1 / 0.02))
    assert rxmeasure.margin_db(pattern, [0.1, 0.3, 0.01, 0.02]) == pytest.approx(20 * math.log10(0.1 / 0.02))


def test_margin_floors_small_zeros_and_goes_negative_for_swapped_levels():
    pattern = list("10")
    assert rxmeasure.margin_db(pattern, [0.1, 0.0001]) == pytest.approx(40.0)
    assert rxmeasure.margin_db(pattern, [0.01, 0.1]) == pytest.approx(-20.0)


# LEAKAGE AND POWER

def test_leak_of_ten_millivolts_peak_is_minus_thirty_dbm():
    table = record(rxmeasure.PATTERN)
    time = table["time"]
    table["v(ant)"] = table["v(emf)"] / 2 + 0.01 * numpy.sin(2 * math.pi * 2.44e9 * time + 0.3)
    assert rxmeasure.leak_dbm(table, 0, time[-1]) == pytest.approx(-30.0, abs=0.05)


def test_matched_port_leaks_nothing_and_doubling_adds_six_db():
    table = record(rxmeasure.PATTERN)
    time = table["time"]
    assert rxmeasure.leak_dbm(table, 0, time[-1]) < -150
    table["v(ant)"] = table["v(emf)"] / 2 + 0.02 * numpy.sin(2 * math.pi * 2.44e9 * time)
    assert rxmeasure.leak_dbm(table, 0, time[-1]) == pytest.approx(-30.0 + 20 * math.log10(2), abs=0.05)


def test_power_counts_supply_and_threshold_with_their_sign():
    table = record(rxmeasure.PATTERN)
    power = rxmeasure.average_power_mw(table, 0, table["time"][-1])
    assert power == pytest.approx(1.8 * 3 + 1.2 * 1e-3, rel=1e-6)
    table["i(vsup)"] = -table["i(vsup)"]
    assert rxmeasure.average_power_mw(table, 0, table["time"][-1]) < 0


# FILES

def test_whole_file_gives_every_figure(tmp_path):
    path = tmp_path / "rx.dat"
    write(record(rxmeasure.PATTERN), path)
    result = rxmeasure.figures(str(path), VDD)
    assert result["errors"] == 0
    assert result["margin_db"] == pytest.approx(20.0, abs=1e-3)
    assert result["power_mw"] == pytest.approx(5.4012, rel=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.figures(str(tmp_path / "absent.dat"), VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "rx.dat"
    write(record(rxmeasure.PATTERN), path)
    lines = path.read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.figures(str(path), VDD)


def test_missing_column_fails(tmp_path):
    table = record(rxmeasure.PATTERN)
    del table["v(data)"]
    path = tmp_path / "rx.dat"
    write(table, path)
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.figures(str(path), VDD)


def test_nan_fails(tmp_path):
    table = record(rxmeasure.PATTERN)
    table["v(ant)"][100] = float("nan")
    path = tmp_path / "rx.dat"
    write(table, path)
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.figures(str(path), VDD)


def test_command_exits_non_zero_on_a_bad_file(tmp_path):
    path = tmp_path / "rx.dat"
    path.write_text("time v(qclk)\n0 0\n")
    old = sys.argv
    sys.argv = ["rxmeasure", str(path)]
    try:
        assert rxmeasure.main() == 1
    finally:
        sys.argv = old


# NOISE STATISTICS

def rayleigh_quantiles(sigma, count):
    """Levels at evenly spaced quantiles of a Rayleigh distribution."""
    quantiles = (numpy.arange(count) + 0.5) / count
    return sigma * numpy.sqrt(-2 * numpy.log(1 - quantiles))


def test_long_pattern_decides_and_measures_every_bit():
    pattern = "100" * 5
    table = record(pattern, pattern=pattern, one_level=0.15, zero_level=0.03)
    sent, decided = rxmeasure.decide(table, VDD, pattern)
    found = rxmeasure.levels(table, VDD, pattern)
    assert "".join(decided) == pattern
    assert len(found) == 15
    assert rxmeasure.split_levels(sent, found, "1") == pytest.approx([0.15] * 5, abs=1e-6)
    assert rxmeasure.split_levels(sent, found, "0") == pytest.approx([0.03] * 10, abs=1e-6)


def test_misses_count_lost_and_undecided_ones_only():
    pattern = list("10110")
    assert rxmeasure.count_misses(pattern, list("00110")) == 1
    assert rxmeasure.count_misses(pattern, ["1", "0", None, "1", "1"]) == 1
    assert rxmeasure.count_misses(pattern, list("11111")) == 0


def test_split_levels_by_previous_bit():
    pattern = list("1001")
    found = [0.2, 0.01, 0.03, 0.18]
    assert rxmeasure.split_levels(pattern, found, "0", after="1") == [0.01]
    assert rxmeasure.split_levels(pattern, found, "0", after="0") == [0.03]
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.split_levels(pattern, found[:3], "0")


def test_level_statistics_known_values_in_both_orders():
    for values in ([0.01, -0.02, 0.04], [0.04, -0.02, 0.01]):
        mean, rms, largest = rxmeasure.level_statistics(values)
        assert mean == pytest.approx(0.01)
        assert rms == pytest.approx(math.sqrt(0.0021 / 3))
        assert largest == pytest.approx(0.04)


def test_level_statistics_fail_on_nothing_or_nan():
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.level_statistics([])
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.level_statistics([0.01, float("nan")])


def test_rayleigh_fit_recovers_sigma_and_its_tail():
    values = rayleigh_quantiles(0.026, 2000)
    sigma = rxmeasure.rayleigh_sigma(values)
    assert sigma == pytest.approx(0.026, rel=0.01)
    assert rxmeasure.rayleigh_exceedance(0.026, 0.046) == pytest.approx(math.exp(-0.046 ** 2 / (2 * 0.026 ** 2)))
    assert rxmeasure.rayleigh_exceedance(0.026, 0.046) == pytest.approx(0.2091, abs=1e-3)
    assert rxmeasure.rayleigh_exceedance(0.013, 0.046) == pytest.approx(1.911e-3, rel=1e-3)
    assert rxmeasure.rayleigh_distance(values, sigma) < 0.01
    assert rxmeasure.rayleigh_distance(values, 2 * sigma) > 0.3


def test_rayleigh_fit_counts_negative_levels_as_zero():
    assert rxmeasure.rayleigh_sigma([0.02, -0.02]) == pytest.approx(0.01)
    assert rxmeasure.rayleigh_sigma([-0.02, 0.02]) == pytest.approx(0.01)


def test_rayleigh_fit_fails_without_usable_levels():
    for values in ([], [0.01], [-0.01, 0.0], [0.01, float("inf")]):
        with pytest.raises(rxmeasure.MeasurementError):
            rxmeasure.rayleigh_sigma(values)
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.rayleigh_exceedance(0.0, 0.046)


def test_gaussian_shortfall_known_values():
    ones = [0.14, 0.16]
    spread = numpy.std(ones, ddof=1)
    assert rxmeasure.gaussian_shortfall(ones, 0.15) == pytest.approx(0.5)
    assert rxmeasure.gaussian_shortfall(ones, 0.15 - 2 * spread) == pytest.approx(0.02275, rel=1e-3)
    assert rxmeasure.gaussian_shortfall([0.16, 0.14], 0.15 + 2 * spread) == pytest.approx(0.97725, rel=1e-4)


def test_gaussian_shortfall_fails_on_flat_or_short_input():
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.gaussian_shortfall([0.15, 0.15], 0.046)
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.gaussian_shortfall([0.15], 0.046)


def test_tail_fit_recovers_a_shifted_rayleigh_in_either_order():
    count = 40
    quantiles = (numpy.arange(count) + 0.5) / count
    values = 0.01 + 0.02 * numpy.sqrt(-2 * numpy.log(1 - quantiles))
    for ordered in (values, values[::-1]):
        sigma, offset = rxmeasure.tail_fit(ordered)
        assert sigma == pytest.approx(0.02, rel=1e-6)
        assert offset == pytest.approx(0.01, abs=1e-8)
    assert rxmeasure.tail_exceedance(0.02, 0.01, 0.046) == pytest.approx(math.exp(-1.8 ** 2 / 2))
    assert rxmeasure.tail_exceedance(0.02, 0.05, 0.046) == 1.0


def test_tail_fit_ignores_a_compressed_lower_half():
    count = 40
    quantiles = (numpy.arange(count) + 0.5) / count
    values = 0.03 * numpy.sqrt(-2 * numpy.log(1 - quantiles))
    squashed = numpy.where(quantiles < 0.5, 0.001 * quantiles, values)
    sigma, offset = rxmeasure.tail_fit(squashed)
    assert sigma == pytest.approx(0.03, rel=1e-6)
    assert offset == pytest.approx(0.0, abs=1e-8)
    assert rxmeasure.rayleigh_sigma(squashed) < 0.95 * 0.03


def test_tail_fit_fails_on_short_flat_or_garbled_input():
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.tail_fit([0.01, 0.02, 0.03])
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.tail_fit([0.02] * 10)
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.tail_fit([0.01] * 9 + [float("nan")])
    with pytest.raises(rxmeasure.MeasurementError):
        rxmeasure.tail_exceedance(0.0, 0.0, 0.046)
