import math
import os
import re
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_check  # noqa: E402
import noisegen  # noqa: E402
import rx_noise  # noqa: E402


# GENERATOR SIZING

def test_joining_gain_known_values():
    assert noisegen.joining_gain(0.0) == pytest.approx(1.0)
    assert noisegen.joining_gain(0.5 / noisegen.SAMPLE_S) == pytest.approx((2 / math.pi) ** 4)
    assert noisegen.joining_gain(2.45e9) == pytest.approx(0.9843, abs=1e-3)


def test_sample_rms_follows_the_density_and_the_step():
    gain = numpy.sinc(2.44e9 * 20e-12) ** 4
    assert noisegen.sample_rms(1e-20) == pytest.approx(math.sqrt(1e-20 / 40e-12 / gain))
    assert noisegen.sample_rms(4e-20) == pytest.approx(2 * noisegen.sample_rms(1e-20))
    with pytest.raises(noisegen.NoiseError):
        noisegen.sample_rms(-1e-20)
    with pytest.raises(noisegen.NoiseError):
        noisegen.sample_rms(float("nan"))


def test_thermal_density_of_fifty_ohm_at_290_kelvin():
    assert noisegen.thermal(50, 290) == pytest.approx(3.2026e-22, rel=1e-4)
    with pytest.raises(noisegen.NoiseError):
        noisegen.thermal(0, 290)


# SPECTRA

def test_density_of_white_samples_is_twice_variance_times_step():
    step = 5e-12
    values = numpy.random.default_rng(3).normal(0, 2e-3, 400000)
    time = numpy.arange(values.size) * step
    frequency, found = noisegen.density(time, values, step=step)
    assert noisegen.band_mean(frequency, found) == pytest.approx(2 * 4e-6 * step, rel=0.03)


def test_density_of_a_sine_integrates_to_half_its_square():
    step = 5e-12
    time = numpy.arange(0, 4e-6, step)
    frequency, found = noisegen.density(time, 3e-3 * numpy.sin(2 * math.pi * 2.44e9 * time), step=step)
    assert noisegen.band_power(frequency, found) == pytest.approx(4.5e-6, rel=0.01)
    assert noisegen.band_power(frequency, found, 2.5e9, 2.7e9) < 1e-3 * 4.5e-6


def test_band_power_of_a_flat_density():
    frequency = numpy.linspace(0, 10e9, 1001)
    values = numpy.full_like(frequency, 2e-18)
    assert noisegen.band_power(frequency, values) == pytest.approx(1e-9)
    with pytest.raises(noisegen.NoiseError):
        noisegen.band_power(frequency[:200], values[:200])


def test_short_record_and_empty_band_fail():
    with pytest.raises(noisegen.NoiseError):
        noisegen.density(numpy.arange(100) * 5e-12, numpy.zeros(100))
    with pytest.raises(noisegen.NoiseError):
        noisegen.band_mean(numpy.array([0.0, 1e9, 5e9]), numpy.ones(3))


# SOURCES

def test_coil_resistances_come_from_the_coil_models():
    found = noisegen.coil_resistances()
    assert found[("coil_tank", "r1")] == pytest.approx(3.30)
    assert found[("coil_gate", "r1")] == pytest.approx(12.42)


def test_coil_file_without_a_resistor_fails(tmp_path):
    path = tmp_path / "coils.spice"
    path.write_text(".subckt coil_tank p n ct\nL1 p n 1n\n.ends coil_tank\n")
    with pytest.raises(noisegen.NoiseError):
        noisegen.coil_resistances(str(path))


def test_front_end_sources_have_their_own_seeds_and_sizes():
    found = {"kelvin": 300.0, "lna_input": 4e-22, "lna_cascode": 3e-22, "dummy_input": 4e-22, "dummy_cascode": 3e-22,
             "dummy_degeneration_ohm": 184.0, "pair_table": [(0.5, 1e-26), (1.0, 2e-22)]}
    lines = noisegen.front_end_sources(found)
    seeds = [re.search(r"noise_white\(time/\S+, (\d+)\)", line).group(1) for line in lines]
    assert len(lines) == 12 and len(set(seeds)) == 12
    degeneration = next(line for line in lines if line.startswith("Bnoise_dummy_degeneration xrx.xlna.sdum 0"))
    assert float(re.search(r"I=(\S+?)\*", degeneration).group(1)) == pytest.approx(noisegen.sample_rms(noisegen.thermal(184, 300)))
    source = next(line for line in lines if line.startswith("Bnoise_source emf ant"))
    assert float(re.search(r"I=(\S+?)\*", source).group(1)) == pytest.approx(noisegen.sample_rms(noisegen.thermal(50, 290)))
    pair = next(line for line in lines if line.startswith("Bnoise_pair_p xrx.tankp xrx.xsro.src"))
    assert "pwl(v(xrx.tankn)-v(xrx.xsro.src)" in pair


def test_printed_values_must_all_be_there_and_finite():
    log = "id0 = 1.2e-3\ngm0 = 0.014\nsid0 = nan\n"
    assert noisegen.printed(log, ["id0", "gm0"]) == {"id0": 1.2e-3, "gm0": 0.014}
    with pytest.raises(noisegen.NoiseError):
        noisegen.printed(log, ["sid0"])
    with pytest.raises(noisegen.NoiseError):
        noisegen.printed(log, ["gm1"])


# NOISE SUMMARY

def test_injected_names_need_every_source():
    devices = list(noise_check.LNA_INJECTED) + ["xsro.x2", "xsro.x9"]
    names = list(noise_check.INJECTED_RESISTORS) + [f"onoise.m.{device}.msky130_fd_pr__nfet_01v8" for device in devices]
    names += ["onoise.m.xlna.xm1.msky130_fd_pr__nfet_01v8.id", "onoise_r.xlna.xrg.rbody"]
    assert len(noise_check.injected_names(names, ["x2", "x9"])) == 12
    with pytest.raises(noisegen.NoiseError):
        noise_check.injected_names([name for name in names if name != "onoise_rsource"], ["x2", "x9"])
    with pytest.raises(noisegen.NoiseError):
        noise_check.injected_names(names, ["xm1", "xm2"])


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise\tvoltage\nValues:\n 0\t1e9\n\t1e-9\n")
    with pytest.raises(noisegen.NoiseError):
        noise_check.read_raw(str(path))
    with pytest.raises(noisegen.NoiseError):
        noise_check.read_raw(str(tmp_path / "missing.raw"))


# PATTERN

def test_noise_pattern_counts_and_order():
    pattern = rx_noise.noise_pattern(40, 20)
    assert pattern == "100" * 20
    short = rx_noise.noise_pattern(10, 4)
    assert short.count("0") == 10 and short.count("1") == 4 and short[0] == "1" and "11" not in short
    with pytest.raises(ValueError):
        rx_noise.noise_pattern(3, 4)


def test_pair_devices_are_found_by_connection_in_either_orientation(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt lna a b",
        "XM1 outp outn src vss sky130_fd_pr__nfet_01v8 w=1 l=1",
        ".ends lna",
        ".subckt sro outp outn tail vss",
        "X0 vss tail src vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=24 mult=24",
        "X2 outn outp src vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.35 m=8 mult=8",
        "X9 src outn outp vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.35 m=8 mult=8",
        "X21 outp outn sky130_fd_pr__cap_mim_m3_1 l=14.2 w=14.2",
        ".ends sro",
    ]) + "\n")
    assert noisegen.pair_devices(netlist) == ["x2", "x9"]


def test_a_missing_pair_device_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sro outp outn tail vss\nX2 outn outp src vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends sro\n")
    with pytest.raises(noisegen.NoiseError):
        noisegen.pair_devices(netlist)


# NOISE WINDOW

def test_sources_carry_the_window_only_when_asked():
    found = {"kelvin": 300.0, "lna_input": 1e-23, "lna_cascode": 1e-23, "dummy_input": 1e-23, "dummy_cascode": 1e-23, "dummy_degeneration_ohm": 184.0,
             "pair_table": [(0.2, 1e-24), (1.8, 1e-22)]}
    windowed = noisegen.front_end_sources(found, window="noise_window")
    plain = noisegen.front_end_sources(found)
    assert len(windowed) == len(plain)
    assert all(line.endswith("*v(noise_window)") for line in windowed)
    assert not any("noise_window" in line for line in plain)


def pulses(time, starts, width, low=0.0, high=1.0):
    wave = numpy.full_like(time, low)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = high
    return wave


def test_window_margins_known_answer():
    time = numpy.arange(0, 600e-9, 0.05e-9)
    starts = numpy.array([50e-9, 150e-9, 250e-9, 350e-9, 450e-9])
    table = {"time": time, "v(xrx.tail)": pulses(time, starts, 11e-9, 0.2, 0.8),
             "v(noise_window)": pulses(time, starts - numpy.array([10e-9, 10e-9, 7e-9, 10e-9, 10e-9]), 30e-9)}
    lead, trail = rx_noise.window_margins(table)
    assert lead == pytest.approx(7e-9, abs=0.1e-9)
    assert trail == pytest.approx(9e-9, abs=0.1e-9)


def test_window_margins_without_an_on_phase_fail():
    time = numpy.arange(0, 300e-9, 0.05e-9)
    table = {"time": time, "v(xrx.tail)": numpy.full_like(time, 0.2), "v(noise_window)": numpy.ones_like(time)}
    with pytest.raises(rx_noise.rxmeasure.MeasurementError):
        rx_noise.window_margins(table)
