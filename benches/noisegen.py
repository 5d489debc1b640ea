"""Seeded thermal and channel noise of the receiver's front end, injected into its transients."""

import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
INCLUDE = os.path.join(HERE, "noise.inc")

SAMPLE_S = 20e-12           # one Gaussian sample per .tran maximum step
CENTRE_HZ = 2.44e9
BAND_HZ = (2.2e9, 2.7e9)
BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0       # the antenna's standard noise temperature
SOURCE_OHM = 50.0
GM_STEP_V = 5e-3
PAIR_VGS = [0.2 + 0.05 * step for step in range(23)]
PAIR_VGS_TOP = 1.8          # the table holds its last density up to here


class NoiseError(Exception):
    pass


# GENERATOR

def joining_gain(frequency, step=SAMPLE_S):
    """Density of linearly joined white samples over that of the samples' own white density."""
    return float(numpy.sinc(frequency * step)) ** 4


def sample_rms(density, step=SAMPLE_S, centre=CENTRE_HZ):
    """Sample rms for a one-sided density (unit^2/Hz), exact at the centre after the joining."""
    if density < 0 or not math.isfinite(density):
        raise NoiseError(f"a noise density must be finite and positive, not {density}")
    return math.sqrt(density / (2 * step) / joining_gain(centre, step))


def source_line(name, plus, minus, density, seed, step=SAMPLE_S, window=None):
    """A current source of white one-sided density (A^2/Hz) from plus to minus, times v(window) if given."""
    gate = f"*v({window})" if window else ""
    return f"Bnoise_{name} {plus} {minus} I={sample_rms(density, step):.6e}*noise_white(time/{step:.6e}, {seed}){gate}"


def scaled_source_line(name, plus, minus, control, table, seed, step=SAMPLE_S, window=None):
    """A current source whose density follows a table of (control volts, A^2/Hz), times v(window) if given."""
    points = ", ".join(f"{volts:.4f},{sample_rms(density, step):.6e}" for volts, density in table)
    gate = f"*v({window})" if window else ""
    return f"Bnoise_{name} {plus} {minus} I=pwl({control}, {points})*noise_white(time/{step:.6e}, {seed}){gate}"


# SPECTRA

def uniform(time, wave, step):
    """The wave as the circuit sees it, joined linearly between the simulator's points, on a fixed grid."""
    if len(time) < 2 or time[-1] <= time[0]:
        raise NoiseError("the record holds no time span")
    grid = numpy.arange(time[0], time[-1], step)
    return grid, numpy.interp(grid, time, wave)


def density(time, wave, step=5e-12, segment=16384):
    """One-sided density (unit^2/Hz) by Welch's method with a Hann window and half-overlapping segments."""
    _, values = uniform(time, wave, step)
    if len(values) < 2 * segment:
        raise NoiseError(f"the record holds {len(values)} points, fewer than two segments of {segment}")
    window = numpy.hanning(segment)
    scale = 1 / (numpy.sum(window ** 2) / step)
    starts = range(0, len(values) - segment + 1, segment // 2)
    total = numpy.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        spectrum = numpy.fft.rfft((piece - piece.mean()) * window)
        total += numpy.abs(spectrum) ** 2
    found = 2 * scale * total / len(starts)
    found[0] /= 2
    return numpy.fft.rfftfreq(segment, step), found


def band_mean(frequency, values, low=BAND_HZ[0], high=BAND_HZ[1]):
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise NoiseError("the band holds fewer than two points of the spectrum")
    return float(numpy.mean(values[inside]))


def band_power(frequency, values, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of a one-sided density over the band, trapezoidal, with the band's edges interpolated."""
    inside = (frequency > low) & (frequency < high)
    edges_f = numpy.concatenate([[low], frequency[inside], [high]])
    edges_v = numpy.interp(edges_f, frequency, values)
    if len(edges_f) < 3 or frequency[0] > low or frequency[-1] < high:
        raise NoiseError("the spectrum does not cover the band")
    return float(numpy.trapezoid(edges_v, edges_f))


# SIZING

def thermal(ohms, kelvin):
    """Current density of a resistor, A^2/Hz."""
    if ohms <= 0:
        raise NoiseError(f"a noisy resistor needs a positive value, not {ohms}")
    return 4 * BOLTZMANN * kelvin / ohms


def coil_resistances(path=os.path.join(ROOT, "cells", "coils.spice")):
    """Series resistances of the lumped coils, keyed by subcircuit and resistor."""
    found, cell = {}, None
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                cell = words[1].lower()
            elif words[0].lower() == ".ends":
                cell = None
            elif cell and words[0][0].lower() == "r" and len(words) >= 4:
                found[(cell, words[0].lower())] = float(words[3])
    for key in [("coil_tank", "r1"), ("coil_tank", "r2"), ("coil_gate", "r1"), ("coil_degen", "r1")]:
        if key not in found:
            raise NoiseError(f"{path} lacks the resistor {key[1]} of {key[0]}")
    return found


def device_line(cell, instance, path=None):
    """The model and size words of one MOSFET of a cell's schematic."""
    path = path or os.path.join(ROOT, "cells", f"{cell}.spice")
    with open(path) as stream:
        for line in stream:
            words = line.split(";")[0].split()
            if words and words[0].lower() == instance.lower():
                return " ".join(words[5:])
    raise NoiseError(f"{path} holds no device {instance}")


def pair_devices(netlist):
    """Instance names of the cross-coupled pair in the sro subcircuit of a netlist, found by connection.

    The drawn core's extraction names its devices afresh, so the pair is the NMOS whose gate is one
    tank node and whose drain or source is the other.
    """
    found, inside = [], False
    with open(netlist) as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1].lower() == "sro"
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if inside and words[0].lower().startswith("x") and len(words) > 5 and "nfet" in words[5].lower():
                drain, gate, source = (word.lower() for word in words[1:4])
                ends = {drain, source}
                if (gate == "outn" and "outp" in ends) or (gate == "outp" and "outn" in ends):
                    found.append(words[0].lower())
    if len(found) != 2:
        raise NoiseError(f"{netlist} holds {len(found)} cross-coupled devices in sro, not two")
    return found


# CHARACTERISATION AT THE CORNER

FRONT_END = """\
* SUPPLY, REFERENCE AND THRESHOLD
Vdd vdd 0 {vdd}
Ilna vdd ibias 100u
Rlna vdd ibias 1Meg
Vvth vthsrc 0 1.2
Rvth vthsrc vth 1k

* ANTENNA
Vrf emf 0 dc 0 ac 1
Rsource emf ant 50
Xlg ant rfin coil_gate
Xls src 0 coil_degen
Xlna rfin src tankp tankn ibias 0 vdd 0 lna

* TANK, OSCILLATOR AND DETECTOR LOAD
Xltank tankp tankn vdd coil_tank
Xsro tankp tankn tail 0 0 0 0 0 sro
Xdet tankp tankn vth det_out vdd 0 det

* TAIL HELD BELOW START-UP
Itail vdd tail {tail}
XMdiode tail tail 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
"""

LNA_DEVICES = {  # name: (instance, drain, gate, source) in the front end
    "lna_input": ("XM1", "xlna.mid1", "xlna.gate", "src"),
    "lna_cascode": ("XM2", "tankp", "ibias", "xlna.mid1"),
    "dummy_input": ("XM3", "xlna.mid2", "xlna.gdum", "xlna.sdum"),
    "dummy_cascode": ("XM4", "tankn", "ibias", "xlna.mid2"),
}


def run_deck(text, folder, name):
    """Run ngspice in batch; returns the log and the CPU seconds."""
    try:
        return spice.run(text, folder, name)
    except spice.SimulationError as error:
        raise NoiseError(str(error)) from None


def printed(log, names):
    """Values printed as 'name = number'; every name asked for must be there and finite."""
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            raise NoiseError(f"the run printed no {name}")
        try:
            value = float(match[-1])
        except ValueError:
            raise NoiseError(f"the run printed {name} = {match[-1]}") from None
        if not math.isfinite(value):
            raise NoiseError(f"the run printed {name} = {value}")
        found[name] = value
    return found


def operating_point(header, netlist, folder, vdd, tail=40e-6):
    """Terminal voltages of the LNA devices in the front end."""
    nodes = sorted({node for _, *terminals in LNA_DEVICES.values() for node in terminals if node != "0"})
    echoes = "\n".join(f'echo "{node} = $&v({node})"' for node in nodes)
    text = "\n".join([
        "* Front-end operating point", f".include {header}", f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'coils.spice')}",
        FRONT_END.format(vdd=vdd, tail=tail), ".control", "op", echoes, ".endc", ".end", ""])
    log, cpu = run_deck(text, folder, "front_op")
    found = printed(log, nodes)
    found["0"] = 0.0
    return found, cpu


def device_block(index, words, gate, drain, source):
    """A device held at fixed terminal voltages, with two more at +-GM_STEP_V on the gate for gm."""
    lines = []
    for offset, tag in ((0, "n"), (GM_STEP_V, "p"), (-GM_STEP_V, "m")):
        label = f"{tag}{index}"
        lines += [f"Vg{label} g{label} 0 {gate + offset:.6f}", f"Vd{label} dd{label} 0 {drain:.6f}",
                  f"Vsense{label} dd{label} d{label} 0", f"Vs{label} s{label} 0 {source:.6f}",
                  f"Xdev{label} d{label} g{label} s{label} 0 {words}"]
    return lines


def device_noise(header, netlist, folder, biases):
    """Drain current density (A^2/Hz at CENTRE_HZ), current and gm of devices at fixed terminal voltages.

    biases is a list of (model and size words, gate, drain, source) volts with the bulk at 0. The
    drain currents of all devices are summed through unit transresistances into one output, so each
    device's own contribution in the noise summary is its drain current noise.
    """
    lines = ["* Drain current noise at fixed bias", f".include {header}", f".include {netlist}",
             "Vin in 0 dc 0 ac 1", "Rin in 0 1k"]
    previous = "0"
    for index, (words, gate, drain, source) in enumerate(biases):
        lines += device_block(index, words, gate, drain, source)
        lines.append(f"Hsum{index} sum{index} {previous} Vsensen{index} 1")
        previous = f"sum{index}"
    lines += [".control", "op"]
    for index in range(len(biases)):
        lines.append(f'echo "id{index} = $&i(vsensen{index})"')
        lines.append(f"let gm{index} = (i(vsensep{index}) - i(vsensem{index}))/{2 * GM_STEP_V}")
        lines.append(f'echo "gm{index} = $&gm{index}"')
    lines += [f"noise v({previous}) vin lin 2 {CENTRE_HZ:.6e} {CENTRE_HZ * 1.001:.6e} 1", "setplot noise1"]
    for index in range(len(biases)):
        lines.append(f"let sid{index} = onoise.m.xdevn{index}.msky130_fd_pr__nfet_01v8[0]^2")
        lines.append(f'echo "sid{index} = $&sid{index}"')
    lines += ["display", ".endc", ".end", ""]
    log, cpu = run_deck("\n".join(lines), folder, "device_noise")
    names = [f"{kind}{index}" for index in range(len(biases)) for kind in ("id", "gm", "sid")]
    values = printed(log, names)
    return [(values[f"sid{index}"], abs(values[f"id{index}"]), abs(values[f"gm{index}"])) for index in range(len(biases))], cpu


def characterise(header, netlist, folder, vdd, kelvin):
    """Densities of every injected source at the corner, and the kit's excess noise factor at each device."""
    voltages, cpu_op = operating_point(header, netlist, folder, vdd)
    biases, names = [], []
    for name, (instance, drain, gate, source) in LNA_DEVICES.items():
        biases.append((device_line("lna", instance), voltages[gate], voltages[drain], voltages[source]))
        names.append(name)
    pair = device_line("sro", "XM1")
    for vgs in PAIR_VGS:
        biases.append((pair, vdd, vdd, vdd - vgs))
        names.append(f"pair_{vgs:.2f}")
    results, cpu_noise = device_noise(header, netlist, folder, biases)
    found = {"kelvin": kelvin, "cpu_s": cpu_op + cpu_noise}
    for name, (sid, current, gm) in zip(names, results):
        found[name] = sid
        found[f"{name}_id"] = current
        found[f"{name}_gamma"] = sid / (4 * BOLTZMANN * kelvin * gm) if gm > 0 else float("nan")
    # The dummy's degeneration resistor carries the dummy input device's current.
    found["dummy_degeneration_ohm"] = voltages["xlna.sdum"] / found["dummy_input_id"]
    table = [(vgs, found[f"pair_{vgs:.2f}"]) for vgs in PAIR_VGS]
    found["pair_table"] = table + [(PAIR_VGS_TOP, table[-1][1])]
    return found


# SOURCES

def front_end_sources(found, prefix="xrx.", seed=1, coils=None, ground="0", ct="vdd", source=("emf", "ant"), window=None):
    """Lines of every noise source of the front end; prefix is the receiver's instance path."""
    coils = coils or coil_resistances()
    kelvin = found["kelvin"]
    p = prefix
    lines = [source_line("source", source[0], source[1], thermal(SOURCE_OHM, SOURCE_KELVIN), seed, window=window)]
    resistors = [
        ("gate_coil", f"{p}xlg.mid", f"{p}rfin", coils[("coil_gate", "r1")]),
        ("degen_coil", f"{p}xls.mid", ground, coils[("coil_degen", "r1")]),
        ("tank_coil_p", f"{p}xltank.mid_p", ct, coils[("coil_tank", "r1")]),
        ("tank_coil_n", f"{p}xltank.mid_n", ct, coils[("coil_tank", "r2")]),
        ("dummy_degeneration", f"{p}xlna.sdum", ground, found["dummy_degeneration_ohm"]),
    ]
    for offset, (name, plus, minus, ohms) in enumerate(resistors, start=1):
        lines.append(source_line(name, plus, minus, thermal(ohms, kelvin), seed + offset, window=window))
    channels = [
        ("lna_input", f"{p}xlna.mid1", f"{p}src"),
        ("lna_cascode", f"{p}tankp", f"{p}xlna.mid1"),
        ("dummy_input", f"{p}xlna.mid2", f"{p}xlna.sdum"),
        ("dummy_cascode", f"{p}tankn", f"{p}xlna.mid2"),
    ]
    for offset, (name, plus, minus) in enumerate(channels, start=len(resistors) + 1):
        lines.append(source_line(name, plus, minus, found[name], seed + offset, window=window))
    offset = len(resistors) + len(channels) + 1
    lines.append(scaled_source_line("pair_p", f"{p}tankp", f"{p}xsro.src", f"v({p}tankn)-v({p}xsro.src)",
                                    found["pair_table"], seed + offset, window=window))
    lines.append(scaled_source_line("pair_n", f"{p}tankn", f"{p}xsro.src", f"v({p}tankp)-v({p}xsro.src)",
                                    found["pair_table"], seed + offset + 1, window=window))
    return lines


def include_lines(found, **options):
    return [f".include {INCLUDE}", *front_end_sources(found, **options)]
