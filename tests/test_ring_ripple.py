import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ring_cal  # noqa: E402
import ring_ripple  # noqa: E402

VDD = 1.8


def at(points, times):
    """The PWL at each time, held after its last point."""
    values, k = [], 0
    for t in times:
        while k + 1 < len(points) and points[k + 1][0] < t:
            k += 1
        if k + 1 == len(points):
            values.append(points[-1][1])
            continue
        (t0, v0), (t1, v1) = points[k], points[k + 1]
        values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
    return values


def sampled(points, step=0.05e-9):
    """The PWL sampled on a fixed grid, as a transient would write it."""
    times = [k * step for k in range(int(points[-1][0] / step) + 1)]
    return times, at(points, times)


def taps(phases, stop, step=0.05e-9, edge=0.1e-9):
    """tapa rises at each start and falls 50 ns later, tapb rises after the length and falls 10 ns after tapa."""
    def level(t, rise, fall):
        for r, f in zip(rise, fall):
            if r <= t < r + edge:
                return VDD * (t - r) / edge
            if r + edge <= t < f:
                return VDD
            if f <= t < f + edge:
                return VDD * (1 - (t - f) / edge)
        return 0.0
    a_rise = [s for s, _ in phases]
    a_fall = [s + 50e-9 for s, _ in phases]
    b_rise = [s + n for s, n in phases]
    b_fall = [s + 60e-9 for s, _ in phases]
    times = [k * step for k in range(int(stop / step))]
    return times, [level(t, a_rise, a_fall) for t in times], [level(t, b_rise, b_fall) for t in times]


# WAVE

def test_wave_levels_and_edges():
    points = ring_ripple.wave_points(VDD, 700e-9, 900e-9)
    values = [v for _, v in points]
    assert max(values) == pytest.approx(VDD + 0.05)
    assert min(values[2:]) == pytest.approx(VDD - 0.05)
    edges = ring_ripple.edge_times(700e-9, 900e-9)
    spacing = [b - a for a, b in zip(edges, edges[1:])]
    assert all(s == pytest.approx(1 / 48e6) for s in spacing)
    times, supply = sampled(points)
    ring_ripple.check_supply(times, supply, VDD, edges)


def test_wave_is_quiet_before_it_starts_and_edges_take_1_ns():
    points = ring_ripple.wave_points(VDD, 700e-9, 800e-9, delay=1.389e-9)
    times, supply = sampled(points)
    before = [v for t, v in zip(times, supply) if 2e-9 < t < 700e-9]
    assert min(before) == max(before) == pytest.approx(VDD)
    second = 701.389e-9 + 1 / 48e6
    assert any(a == pytest.approx(second - 0.5e-9, abs=1e-12) for a, _ in points)
    assert any(a == pytest.approx(second + 0.5e-9, abs=1e-12) for a, _ in points)


def test_delays_fill_the_grid_of_one_run():
    # 100 ns of ring meets the 20.83 ns half periods 4.17 ns later each time.
    assert ring_ripple.DELAYS[0] == 0
    assert ring_ripple.DELAYS[1] == pytest.approx(4.1667e-9 / 3, rel=1e-3)
    assert ring_ripple.DELAYS[2] == pytest.approx(2 * 4.1667e-9 / 3, rel=1e-3)


def test_misplaced_supply_fails():
    points = ring_ripple.wave_points(VDD, 700e-9, 800e-9)
    times, supply = sampled(points)
    edges = ring_ripple.edge_times(700e-9, 800e-9, delay=0.5e-9)
    with pytest.raises(ring_ripple.MeasurementError):
        ring_ripple.check_supply(times, supply, VDD, edges)


def test_missing_edges_fail():
    times, supply = sampled([(0.0, 0.0), (1e-9, VDD), (800e-9, VDD)])
    with pytest.raises(ring_ripple.MeasurementError):
        ring_ripple.check_supply(times, supply, VDD, ring_ripple.edge_times(700e-9, 800e-9))


# ON-PHASES

def test_on_phases_time_tapa_rise_to_tapb_rise():
    phases = [(100e-9, 10.7e-9), (200e-9, 11.3e-9), (300e-9, 9.9e-9)]
    times, tapa, tapb = taps(phases, 400e-9)
    found = ring_ripple.on_phases(times, tapa, tapb, VDD / 2)
    assert [s for s, _ in found] == pytest.approx([s + 0.05e-9 for s, _ in phases], abs=2e-12)
    assert [n for _, n in found] == pytest.approx([n for _, n in phases], abs=2e-12)


def test_on_phase_without_tapb_rise_is_dropped():
    times, tapa, tapb = taps([(100e-9, 10e-9), (200e-9, 10e-9)], 300e-9)
    tapb = [0.0 if t > 150e-9 else v for t, v in zip(times, tapb)]
    found = ring_ripple.on_phases(times, tapa, tapb, VDD / 2)
    assert len(found) == 1


def test_spread_picks_the_worst_either_way():
    assert ring_ripple.spread_pct(10.0, [9.8, 10.4, 10.1]) == pytest.approx(4.0)
    assert ring_ripple.spread_pct(10.0, [10.1, 10.4, 9.8]) == pytest.approx(4.0)
    assert ring_ripple.spread_pct(10.0, [10.2, 9.5]) == pytest.approx(5.0)
    assert ring_ripple.spread_pct(10.0, [9.5, 10.2]) == pytest.approx(5.0)


def test_spread_needs_on_phases():
    with pytest.raises(ring_ripple.MeasurementError):
        ring_ripple.spread_pct(10.0, [])


def test_coverage_distances():
    phases = [(100e-9, 10e-9), (200e-9, 12e-9)]
    edges = [99.6e-9, 206.3e-9, 211.2e-9]
    gaps = ring_ripple.coverage(phases, edges)
    assert gaps["start"] == pytest.approx(0.4e-9)
    assert gaps["middle"] == pytest.approx(0.3e-9)
    assert gaps["end"] == pytest.approx(0.8e-9)
    assert ring_ripple.coverage(phases[::-1], edges[::-1]) == pytest.approx(gaps)


def test_coverage_needs_edges():
    with pytest.raises(ring_ripple.MeasurementError):
        ring_ripple.coverage([(100e-9, 10e-9)], [])


# FIGURES

def synthetic_runs(quiet=10.8e-9, under=(10.7e-9, 10.95e-9), period=100.3e-9):
    runs = []
    for delay in ring_ripple.DELAYS:
        starts = [150e-9 + k * period for k in range(12)]
        lengths = [quiet if s < ring_ripple.WAVE_START else under[k % 2] for k, s in enumerate(starts)]
        times, tapa, tapb = taps(list(zip(starts, lengths)), ring_ripple.STOP, step=0.1e-9)
        points = ring_ripple.wave_points(VDD, ring_ripple.WAVE_START, ring_ripple.STOP, delay)
        supply = at(points, times)
        runs.append((delay, (times, supply, tapa, tapb)))
    return runs


def test_figures_of_synthetic_runs():
    result = ring_ripple.figures(synthetic_runs(), VDD)
    assert result["ton_quiet_ns"] == pytest.approx(10.8, abs=1e-3)
    assert result["ton_min_ns"] == pytest.approx(10.7, abs=1e-3)
    assert result["ton_max_ns"] == pytest.approx(10.95, abs=1e-3)
    assert result["spread_pct"] == pytest.approx(0.15 / 10.8 * 100, rel=1e-2)
    assert result["periods"] >= ring_ripple.LEAST_PHASES


def test_figures_fail_without_edges_at_the_on_phases():
    # A ring at exactly 20 half periods of the wave meets every edge at one point of its period.
    runs = synthetic_runs(period=1 / 24e6 * 2.5)
    with pytest.raises(ring_ripple.MeasurementError, match="no supply edge"):
        ring_ripple.figures([runs[0]] * 3, VDD)


def test_figures_fail_on_a_short_run():
    short = []
    for delay, waves in synthetic_runs():
        cut = next(i for i, t in enumerate(waves[0]) if t > 1.0e-6)
        short.append((delay, tuple(wave[:cut] for wave in waves)))
    with pytest.raises(ring_ripple.MeasurementError, match="under the wave"):
        ring_ripple.figures(short, VDD)


# DECK

def test_deck_feeds_the_ring_through_the_supply_resistance():
    text = ring_ripple.deck_text("h.spice", "n.spice", VDD, 37, [(0.0, "a"), (1e-9, "b")])
    assert "Rsup sup vdd 0.5" in text
    assert "Rcode0 vdd code0 1k" in text and "Rcode3 0 code3 1k" in text and "Rcode5 vdd code5 1k" in text
    assert text.count("tran ") == 2
    assert "wrdata b_tapb.txt v(tapb)" in text


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ring_cal.MeasurementError):
        ring_ripple.read_run(str(tmp_path), "ripple0")
