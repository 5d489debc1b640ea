import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ring_cal  # noqa: E402


def clock_wave(period, duty=0.3, stop=2e-6, step=0.2e-9, vdd=1.8, edge=0.1e-9):
    # Trapezoid clock, rising edge starting at a known offset in each period.
    offset = 0.37 * period
    times, values = [], []
    t = 0.0
    while t <= stop:
        phase = (t - offset) % period
        if phase < edge:
            v = vdd * phase / edge
        elif phase < duty * period:
            v = vdd
        elif phase < duty * period + edge:
            v = vdd * (1 - (phase - duty * period) / edge)
        else:
            v = 0.0
        times.append(t)
        values.append(v)
        t += step
    return times, values


def table_ring(f_mhz_by_code):
    return lambda code: 1e-6 / f_mhz_by_code[code]


# PERIOD

@pytest.mark.parametrize("period", [97.3e-9, 100e-9, 136.9e-9])
def test_period_of_synthetic_clock(period):
    times, values = clock_wave(period)
    measured = ring_cal.mean_period(times, values, 0.9, settle=600e-9)
    assert measured == pytest.approx(period, rel=1e-3)


def test_period_uses_rising_edges_only():
    # A 30% duty cycle puts the falling edges off the half period, so timing
    # from rising to falling edges, or counting both, would be far off.
    times, values = clock_wave(100e-9, duty=0.3)
    edges = ring_cal.rising_crossings(times, values, 0.9)
    spacing = [b - a for a, b in zip(edges, edges[1:])]
    assert all(s == pytest.approx(100e-9, rel=5e-3) for s in spacing)


def test_period_needs_enough_cycles_after_settling():
    times, values = clock_wave(100e-9, stop=1e-6)
    with pytest.raises(ring_cal.MeasurementError):
        ring_cal.mean_period(times, values, 0.9, settle=600e-9)


# SEARCH

def linear_table(k=1.0):
    return {code: k * (ring_cal.F0_MHZ + code * ring_cal.DF_MHZ) for code in range(64)}


def test_search_floor_count():
    # 7.3 + 0.09 code reaches 10 MHz at code 30 and 10.09 MHz at 31. Too fast
    # means a count of 129 or more, so 30 (count 128) is kept and 31 cleared.
    ring = table_ring(linear_table())
    assert ring_cal.search(ring, plus_one=False) == 30


def test_search_plus_one_count():
    # One more count reads 129 at exactly 10 MHz, so code 30 is cleared and
    # 29 (9.91 MHz, count 127) is kept.
    ring = table_ring(linear_table())
    assert ring_cal.search(ring, plus_one=True) == 29


def test_search_counts_differ_near_threshold():
    # At 10.05 MHz the floor count reads 128 and keeps code 30, while one more
    # count reads 129 and clears it.
    table = linear_table()
    table[30] = 10.05
    ring = table_ring(table)
    assert ring_cal.search(ring, plus_one=False) == 30
    assert ring_cal.search(ring, plus_one=True) == 29


def test_search_keeps_a_code_just_under_the_plus_one_limit():
    # f(16) = 9.80 and f(17) = 9.93 MHz, as at ff, -20 C and 1.94 V. With too
    # fast at 128 the plus-one count (128 at code 17) ended at 16, 2.0% low.
    # At 129 it keeps 17, 0.7% low, within one step.
    table = {code: 9.80 + (code - 16) * 0.13 for code in range(64)}
    ring = table_ring(table)
    assert ring_cal.search(ring, plus_one=True) == 17
    assert ring_cal.search(ring, plus_one=False) == 18
    assert ring_cal.error_pct(ring(17)) == pytest.approx(0.7, abs=1e-6)


def test_search_ends_at_code_63_for_a_slow_ring():
    ring = table_ring(linear_table(k=0.5))
    assert ring_cal.search(ring, plus_one=False) == 63


def test_search_ends_at_code_0_for_a_fast_ring():
    ring = table_ring(linear_table(k=1.5))
    assert ring_cal.search(ring, plus_one=True) == 0


def test_logic_count_at_exactly_100_ns():
    assert ring_cal.logic_count(100e-9, plus_one=False) == 128
    assert ring_cal.logic_count(100e-9, plus_one=True) == 129
    assert ring_cal.logic_count(100.5e-9, plus_one=False) == 127


@pytest.mark.parametrize("order", [(29, 28), (28, 29)])
def test_worse_code_is_chosen_in_either_order(order):
    table = linear_table()
    table[29] = 9.95
    table[28] = 9.70
    ring = table_ring(table)
    assert ring_cal.worse_code(ring, order) == 28
    assert ring_cal.error_pct(ring(28)) == pytest.approx(3.0)


# TABLE FIGURES

def test_fit_k_of_a_scaled_table():
    table = {code: 1.2 * (ring_cal.F0_MHZ + code * ring_cal.DF_MHZ) for code in ring_cal.TABLE_CODES}
    assert ring_cal.fit_k(table) == pytest.approx(1.2)


def test_max_step_of_a_linear_table():
    table = {code: ring_cal.F0_MHZ + code * ring_cal.DF_MHZ for code in ring_cal.TABLE_CODES}
    assert ring_cal.max_step_pct(table) == pytest.approx(0.9)


def test_max_step_finds_a_heavy_msb():
    table = {code: ring_cal.F0_MHZ + code * ring_cal.DF_MHZ for code in ring_cal.TABLE_CODES}
    table[32] += 0.05  # the 31 to 32 step grows from 0.09 to 0.14 MHz
    table[63] += 0.05
    # The fit absorbs part of the error, but the step must clear the 1.15% budget.
    assert ring_cal.max_step_pct(table) > 1.2


def test_max_step_of_a_compressive_ring():
    # A ring with a fixed delay (T = t0 + a / (b + code)) and exact bit weights.
    # Summing frequency weights would call the 31 to 32 step almost zero; the
    # largest true step is the first one, where the slope is steepest.
    def f(code):
        return 1 / (0.0137 + 8.27 / (67 + code))

    table = {code: f(code) for code in ring_cal.TABLE_CODES}
    assert ring_cal.max_step_pct(table) == pytest.approx((f(1) - f(0)) * 10, rel=1e-3)


# NGSPICE OUTPUT

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.000000e+00  0.000000e+00\n 1.000000e-09  1.800000e+00\n")
    times, values = ring_cal.read_wrdata(path)
    assert times == [0.0, 1e-9]
    assert values == [0.0, 1.8]


def test_missing_output_raises(tmp_path):
    with pytest.raises(ring_cal.MeasurementError):
        ring_cal.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        " 0.0 0.0\n 1e-9 nan\n",
        " 0.0 0.0\n 1e-9 1.8 2.0\n",
        " 0.0 0.0\n 1e-9 1,8\n",
        " 0.0 0.0\n 2e-9 1.8\n 1e-9 0.0\n",
        " 0.0 0.0\n 1e-9 inf\n",
    ],
)
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ring_cal.MeasurementError):
        ring_cal.read_wrdata(path)


def test_failed_simulation_raises(tmp_path):
    # A stand-in for ngspice that exits with an error and writes nothing.
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    ring = ring_cal.RingSimulator(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, 1.8, ngspice=str(fake))
    with pytest.raises(ring_cal.MeasurementError):
        ring.period(32)


def test_silent_simulation_without_data_raises(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    ring = ring_cal.RingSimulator(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, 1.8, ngspice=str(fake))
    with pytest.raises(ring_cal.MeasurementError):
        ring.period(32)


def test_error_in_the_log_raises(tmp_path):
    # ngspice can print an error and still exit 0 with its data written.
    fake = tmp_path / "ngspice"
    fake.write_text(
        "#!/bin/sh\n"
        "echo 'Error: unknown parameter (xyz)'\n"
        "python3 -c \"\n"
        "import sys\n"
        "lines = [f'{i * 1e-10:e} {1.8 if (i // 500) % 2 else 0.0:e}' for i in range(20000)]\n"
        "open('ring_c32_code32.txt', 'w').write(chr(10).join(lines))\n"
        "\"\n"
    )
    fake.chmod(0o755)
    ring = ring_cal.RingSimulator(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, 1.8, ngspice=str(fake))
    with pytest.raises(ring_cal.MeasurementError, match="reported"):
        ring.period(32)


def test_clean_fake_run_gives_its_period(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text(
        "#!/bin/sh\n"
        "python3 -c \"\n"
        "lines = [f'{i * 1e-10:e} {1.8 if (i // 500) % 2 else 0.0:e}' for i in range(20000)]\n"
        "open('ring_c32_code32.txt', 'w').write(chr(10).join(lines))\n"
        "\"\n"
    )
    fake.chmod(0o755)
    ring = ring_cal.RingSimulator(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, 1.8, ngspice=str(fake))
    assert ring.period(32) == pytest.approx(100e-9, rel=1e-3)


def test_deck_sets_each_code_on_the_pins():
    deck = ring_cal.ring_deck("h.sp", "n.sp", 1.8, [5, 32], ["a.txt", "b.txt"], lambda code: 1e-6)
    lines = deck.splitlines()
    assert lines[0].startswith("Quench ring")
    alters = [line for line in lines if line.startswith("alter")]
    assert alters[:6] == [
        "alter @vcode0[pwl] = [ 0 0 1e-9 1.8 ]",
        "alter @vcode1[pwl] = [ 0 0 1e-9 0 ]",
        "alter @vcode2[pwl] = [ 0 0 1e-9 1.8 ]",
        "alter @vcode3[pwl] = [ 0 0 1e-9 0 ]",
        "alter @vcode4[pwl] = [ 0 0 1e-9 0 ]",
        "alter @vcode5[pwl] = [ 0 0 1e-9 0 ]",
    ]
    assert alters[11] == "alter @vcode5[pwl] = [ 0 0 1e-9 1.8 ]"
    assert not math.isnan(ring_cal.predicted_stop(0))


# MISMATCH SWITCH

@pytest.mark.parametrize("text, expected", [(".param MC_MM_SWITCH=1\n", True), (".param MC_MM_SWITCH=0\n", False),
                                            ("* corner\n.param mc_mm_switch = 1\n", True)])
def test_mismatch_switch_is_read_from_the_header(tmp_path, text, expected):
    header = tmp_path / "header.spice"
    header.write_text(text)
    assert ring_cal.mismatch_on(header) is expected


def test_header_without_the_switch_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_PR_SWITCH=0\n")
    with pytest.raises(ring_cal.MeasurementError):
        ring_cal.mismatch_on(header)
