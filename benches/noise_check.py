"""Checks of the injected noise: the generator's band density, kT/C of the tank, and .noise of the front end."""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noisegen  # noqa: E402
import rxmeasure  # noqa: E402

GENERATOR_DENSITY = 1e-20   # A^2/Hz into 1 ohm
GENERATOR_STOP = 10e-6
GENERATOR_SEEDS = (1, 2, 3, 4)
TANK_STOP = 4e-6
FRONT_STOP = 8e-6
SETTLE = 20e-9
SWEEP = (0.05e9, 25e9, 500)


def header_lines(header, netlist, title):
    coils = os.path.join(noisegen.ROOT, "cells", "coils.spice")
    return [title, f".include {header}", f".include {netlist}", f".include {coils}", f".include {noisegen.INCLUDE}"]


def read_raw(path):
    """Real vectors of an ngspice ASCII raw file, keyed by lower-case name."""
    if not os.path.isfile(path):
        raise noisegen.NoiseError(f"no raw file {path}")
    with open(path) as stream:
        lines = stream.read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        data = lines.index("Values:") + 1
        words = " ".join(lines[data:]).split()
    except (StopIteration, ValueError, IndexError):
        raise noisegen.NoiseError(f"{path} is not an ASCII raw file") from None
    if len(words) != points * (count + 1):
        raise noisegen.NoiseError(f"{path} holds {len(words)} words, not {points * (count + 1)}")
    table = numpy.array([float(word) for word in words]).reshape(points, count + 1)[:, 1:]
    return dict(zip(names, table.T))


# GENERATOR

def generator_check(folder):
    names = [f"g{seed}" for seed in GENERATOR_SEEDS]
    sources = [line for seed, name in zip(GENERATOR_SEEDS, names)
               for line in (noisegen.source_line(name, "0", name, GENERATOR_DENSITY, seed), f"R{name} {name} 0 1")]
    text = "\n".join([
        "* Noise generator alone", f".include {noisegen.INCLUDE}", *sources,
        f".tran 20p {GENERATOR_STOP} 0 20p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata generator.dat {' '.join(f'v({name})' for name in names)}", ".endc", ".end", ""])
    _, cpu = noisegen.run_deck(text, folder, "generator")
    table = rxmeasure.read_table(os.path.join(folder, "generator.dat"), [f"v({name})" for name in names])
    ratios, samples = [], []
    for name in names:
        frequency, found = noisegen.density(table["time"], table[f"v({name})"])
        ratios.append(noisegen.band_mean(frequency, found) / GENERATOR_DENSITY)
        samples.append(noisegen.uniform(table["time"], table[f"v({name})"], noisegen.SAMPLE_S)[1])
    # The simulator's points sit at a fixed phase of the sample instants once its first steps are over, so the
    # circuit sees the samples averaged over that phase, which costs up to 2.4% at the band's centre.
    settled = table["time"][table["time"] > 1e-9]
    phase = float(numpy.median(numpy.mod(settled, noisegen.SAMPLE_S) / noisegen.SAMPLE_S))
    inside = frequency[(frequency >= noisegen.BAND_HZ[0]) & (frequency <= noisegen.BAND_HZ[1])]
    expected = float(numpy.mean([noisegen.joining_gain(f) / noisegen.joining_gain(noisegen.CENTRE_HZ)
                                 * (1 - 2 * phase * (1 - phase) * (1 - math.cos(2 * math.pi * f * noisegen.SAMPLE_S)))
                                 for f in inside]))
    ratio = float(numpy.mean(ratios))
    correlation = numpy.corrcoef(numpy.array(samples))
    values = numpy.concatenate(samples)
    return {
        "gen_band_ratio": ratio,
        "gen_band_ratio_spread": float(numpy.std(ratios, ddof=1) / math.sqrt(len(ratios))),
        "gen_step_phase": phase,
        "gen_expected_ratio": expected,
        "gen_error_pct": 100 * abs(ratio / expected - 1),
        "gen_seed_correlation": float(numpy.max(numpy.abs(correlation - numpy.eye(len(names))))),
        "gen_kurtosis": float(numpy.mean((values - values.mean()) ** 4) / numpy.var(values) ** 2),
        "gen_cpu_s": cpu,
    }


# TANK WITH THE TAIL OFF

TANK = """\
Vdd vdd 0 {vdd}
Xltank tankp tankn vdd coil_tank
Xsro tankp tankn tail 0 0 0 0 0 sro
Vtail tail 0 0
Iprobe tankn tankp dc 0 ac 1
"""


def tank_check(header, netlist, folder, vdd, kelvin):
    coils = noisegen.coil_resistances()
    sources = [noisegen.source_line("tank_coil_p", "xltank.mid_p", "vdd", noisegen.thermal(coils[("coil_tank", "r1")], kelvin), 11),
               noisegen.source_line("tank_coil_n", "xltank.mid_n", "vdd", noisegen.thermal(coils[("coil_tank", "r2")], kelvin), 12)]
    high = [20e9, 30e9]
    small = header_lines(header, netlist, "* Tank with the tail off, small signal") + [TANK.format(vdd=vdd), ".control", "op",
             f"ac lin 11 {high[0]} {high[1]}", "let zr = real(v(tankp) - v(tankn))", "let zi = imag(v(tankp) - v(tankn))",
             "let last = length(zr) - 1", "let z0r = zr[0]", "let z0i = zi[0]", "let z1r = zr[last]", "let z1i = zi[last]",
             "let f0 = real(frequency[0])", "let f1 = real(frequency[last])",
             'echo "z0r = $&z0r"', 'echo "z0i = $&z0i"', 'echo "z1r = $&z1r"', 'echo "z1i = $&z1i"',
             'echo "f0 = $&f0"', 'echo "f1 = $&f1"',
             f"noise v(tankp, tankn) iprobe lin {SWEEP[2]} {SWEEP[0]} {SWEEP[1]}", "setplot noise1", "set filetype=ascii",
             "write tank_noise.raw frequency onoise_spectrum", ".endc", ".end", ""]
    log, cpu_small = noisegen.run_deck("\n".join(small), folder, "tank_small")
    values = noisegen.printed(log, ["z0r", "z0i", "z1r", "z1i", "f0", "f1"])
    high = [values["f0"], values["f1"]]

    # C at high frequency from two points of Im Y = w C - 1/(w L)
    susceptance = []
    for index, frequency in enumerate(high):
        z = complex(values[f"z{index}r"], values[f"z{index}i"])
        susceptance.append(((1 / z).imag, 2 * math.pi * frequency))
    (b0, w0), (b1, w1) = susceptance
    capacitance = (b1 * w1 - b0 * w0) / (w1 ** 2 - w0 ** 2)
    if not capacitance > 0:
        raise noisegen.NoiseError(f"the tank's capacitance came out as {capacitance}")
    spectrum = read_raw(os.path.join(folder, "tank_noise.raw"))
    dotnoise = float(numpy.trapezoid(spectrum["onoise_spectrum"] ** 2, spectrum["frequency"]))

    noisy = header_lines(header, netlist, "* Tank with the tail off, noisy transient") + [TANK.format(vdd=vdd), *sources,
             f".tran 20p {TANK_STOP} 0 20p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata tank.dat v(tankp) v(tankn)", ".endc", ".end", ""]
    _, cpu_tran = noisegen.run_deck("\n".join(noisy), folder, "tank_tran")
    table = rxmeasure.read_table(os.path.join(folder, "tank.dat"), ["v(tankp)", "v(tankn)"])
    keep = table["time"] >= SETTLE
    _, wave = noisegen.uniform(table["time"][keep], (table["v(tankp)"] - table["v(tankn)"])[keep], 5e-12)
    variance = float(numpy.var(wave))
    ktc = noisegen.BOLTZMANN * kelvin / capacitance
    return {
        "tank_c_ff": 1e15 * capacitance,
        "ktc_uv": 1e6 * math.sqrt(ktc),
        "tank_dotnoise_uv": 1e6 * math.sqrt(dotnoise),
        "tank_transient_uv": 1e6 * math.sqrt(variance),
        "tank_ktc_error_pct": 100 * abs(variance / ktc - 1),
        "tank_dotnoise_error_pct": 100 * abs(variance / dotnoise - 1),
        "tank_cpu_s": cpu_small + cpu_tran,
    }


# FRONT END WITH THE TAIL BELOW START-UP

INJECTED_RESISTORS = ("onoise_rsource", "onoise_r.xlg.r1", "onoise_r.xls.r1", "onoise_r.xltank.r1", "onoise_r.xltank.r2",
                      "onoise_r.xlna.xrs.rbody")
LNA_INJECTED = ("xlna.xm1", "xlna.xm2", "xlna.xm3", "xlna.xm4")


def injected_names(names, pair=("xm1", "xm2")):
    """Per-device totals of the noise summary for the sources that the bench injects; every one must be there."""
    found = []
    for name in INJECTED_RESISTORS:
        if name not in names:
            raise noisegen.NoiseError(f"the noise summary holds no {name}")
        found.append(name)
    for device in LNA_INJECTED + tuple(f"xsro.{name}" for name in pair):
        match = [name for name in names if name.startswith(f"onoise.m.{device}.") and len(name.split(".")) == 5]
        if len(match) != 1:
            raise noisegen.NoiseError(f"the noise summary holds {len(match)} totals for {device}, not one")
        found.append(match[0])
    return found


def front_check(header, netlist, folder, vdd, found, tail=40e-6):
    kelvin = found["kelvin"]
    circuit = noisegen.FRONT_END.format(vdd=vdd, tail=tail)
    small = header_lines(header, netlist, "* Front end, .noise") + [circuit, ".control", "op",
             f"noise v(tankp, tankn) vrf lin 201 {noisegen.BAND_HZ[0]} {noisegen.BAND_HZ[1]} 1", "setplot noise1",
             "set filetype=ascii", "write front_noise.raw", ".endc", ".end", ""]
    _, cpu_small = noisegen.run_deck("\n".join(small), folder, "front_small")
    spectrum = read_raw(os.path.join(folder, "front_noise.raw"))
    frequency = spectrum["frequency"]
    total = float(numpy.trapezoid(spectrum["onoise_spectrum"] ** 2, frequency))
    chosen = injected_names(spectrum, noisegen.pair_devices(netlist))
    # The bench puts the source resistance at 290 K, .noise at the circuit's temperature.
    weights = {name: noisegen.SOURCE_KELVIN / kelvin if name == "onoise_rsource" else 1.0 for name in chosen}
    injected = float(numpy.trapezoid(sum(weights[name] * spectrum[name] ** 2 for name in chosen), frequency))

    sources = noisegen.front_end_sources(found, prefix="", seed=21)
    noisy = header_lines(header, netlist, "* Front end, noisy transient") + [circuit, *sources,
             f".tran 20p {FRONT_STOP} 0 20p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata front.dat v(tankp) v(tankn)", ".endc", ".end", ""]
    _, cpu_tran = noisegen.run_deck("\n".join(noisy), folder, "front_tran")
    table = rxmeasure.read_table(os.path.join(folder, "front.dat"), ["v(tankp)", "v(tankn)"])
    keep = table["time"] >= SETTLE
    band, values = noisegen.density(table["time"][keep], (table["v(tankp)"] - table["v(tankn)"])[keep])
    transient = noisegen.band_power(band, values)
    return {
        "front_dotnoise_uv": 1e6 * math.sqrt(total),
        "front_injected_dotnoise_uv": 1e6 * math.sqrt(injected),
        "front_transient_uv": 1e6 * math.sqrt(transient),
        "front_injected_share": injected / total,
        "front_error_pct": 100 * abs(transient / injected - 1),
        "front_cpu_s": cpu_small + cpu_tran,
    }


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    result = {}
    try:
        found = noisegen.characterise(header, netlist, os.path.join(folder, "devices"), vdd, kelvin)
        result["lna_input_gamma"] = found["lna_input_gamma"]
        result["pair_gamma_1ma"] = float(numpy.interp(1e-3, [found[f"pair_{vgs:.2f}_id"] for vgs in noisegen.PAIR_VGS],
                                                      [found[f"pair_{vgs:.2f}_gamma"] for vgs in noisegen.PAIR_VGS]))
        result.update(generator_check(os.path.join(folder, "generator")))
        result.update(tank_check(header, netlist, os.path.join(folder, "tank"), vdd, kelvin))
        result.update(front_check(header, netlist, os.path.join(folder, "front"), vdd, found))
    except (noisegen.NoiseError, rxmeasure.MeasurementError, OSError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    cpu = found["cpu_s"] + sum(value for name, value in result.items() if name.endswith("_cpu_s"))
    for name, value in result.items():
        if not name.endswith("_cpu_s"):
            print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
