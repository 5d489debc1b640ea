import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_cal  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COILS = ROOT / "cells" / "coils.spice"

TARGET_HZ = 2.44e9
BITS = 4
CODES = tuple(range(1 << BITS))
MIDDLE_CODE = 8

SWEEP_START_HZ = 1.9e9
SWEEP_STOP_HZ = 3.1e9
SWEEP_POINTS = 241  # 5 MHz apart; B(f) is nearly straight over a step, so the crossing is read to well under 0.1 MHz

# Tail held by the qbuf diode (one eighth of the tail device) at a fixed current.
DIODE_CURRENTS_A = tuple(5e-6 * k for k in range(1, 41))  # start-up sweep, 5 to 200 uA into the diode
HOLD_RATIO = 0.9
PULL_RATIOS = (0.5, 0.9)
LNA_BIAS_A = 100e-6
THRESHOLD_V = 1.2


class MeasurementError(RuntimeError):
    pass


@dataclass
class Calibration:
    code: int
    f_hz: float
    f_by_code: dict
    rp_loss_by_code: dict = field(default_factory=dict)
    startup_a: float = 0.0  # tail current at which the pair cancels the tank's loss, middle code
    hold_a: float = 0.0  # tail current of the search
    pull_hz: float = 0.0  # resonance at PULL_RATIOS[0] of start-up less that at PULL_RATIOS[1]

    @property
    def error_hz(self):
        return abs(self.f_hz - TARGET_HZ)

    @property
    def max_step_hz(self):
        return max_step(self.f_by_code)

    @property
    def worst_rp_loss(self):
        return worst_loss(self.rp_loss_by_code)


# READING

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path.name} holds no sweep")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path.name}:{number}: {len(fields)} fields for {len(names)} names")
        for name, text in zip(names, fields):
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{path.name}:{number}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path.name}:{number}: not finite: {text!r}")
            columns[name].append(value)
    scale = columns[names[0]]
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise MeasurementError(f"{path.name}: the sweep does not rise")
    return columns


def column(table, name, path):
    if name not in table:
        raise MeasurementError(f"{Path(path).name} has no column {name}")
    return table[name]


# MEASUREMENT

def resonance(freqs, susceptance):
    """Frequency at which the susceptance rises through zero, by linear interpolation.

    A tank has exactly one such crossing in the sweep; none or several means that the sweep
    missed it or that another resonance is in the way.
    """
    if len(freqs) != len(susceptance) or len(freqs) < 2:
        raise MeasurementError("frequency and susceptance differ in length")
    found = []
    for i in range(1, len(freqs)):
        b0, b1 = susceptance[i - 1], susceptance[i]
        if b0 < 0 <= b1:
            found.append(freqs[i - 1] + (0 - b0) * (freqs[i] - freqs[i - 1]) / (b1 - b0))
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} resonances between {freqs[0]:.4g} and {freqs[-1]:.4g} Hz, one expected")
    return found[0]


def at(freqs, values, frequency):
    """Linear interpolation of values at frequency, inside the sweep."""
    if not freqs[0] <= frequency <= freqs[-1]:
        raise MeasurementError(f"{frequency:.4g} Hz lies outside the sweep")
    for i in range(1, len(freqs)):
        if frequency <= freqs[i]:
            share = (frequency - freqs[i - 1]) / (freqs[i] - freqs[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def nearest_code(f_by_code, target=TARGET_HZ):
    """The code whose resonance is nearest the target; the lower code on a tie."""
    if not f_by_code:
        raise MeasurementError("no code was measured")
    return min(sorted(f_by_code), key=lambda code: abs(f_by_code[code] - target))


def max_step(f_by_code):
    """Largest resonance step between neighbouring codes, in either direction."""
    codes = sorted(f_by_code)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasurementError("the codes do not form a run")
    return max(abs(f_by_code[c + 1] - f_by_code[c]) for c in codes[:-1])


def worst_loss(loss_by_code):
    if not loss_by_code:
        raise MeasurementError("no loss was measured")
    code = max(sorted(loss_by_code), key=lambda c: loss_by_code[c])
    return code, loss_by_code[code]


def startup_current(currents, conductances):
    """Tail current at which the tank's conductance at resonance falls through zero."""
    pairs = sorted(zip(currents, conductances))
    for (i0, g0), (i1, g1) in zip(pairs, pairs[1:]):
        if g0 > 0 >= g1:
            return i0 + g0 * (i1 - i0) / (g0 - g1)
    raise MeasurementError(f"the pair does not cancel the tank's loss between {pairs[0][0]:.3g} and {pairs[-1][0]:.3g} A")


def interpolate(xs, ys, x):
    pairs = sorted(zip(xs, ys))
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise MeasurementError(f"{x:.4g} lies outside {pairs[0][0]:.4g} to {pairs[-1][0]:.4g}")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x <= x1:
            return y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    return pairs[-1][1]


# DECKS

def code_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(BITS)]


def tank_deck(header, netlist, vdd, steps):
    """The tank with its real loads; steps are control lines run in one session."""
    lines = [
        "Oscillator tank for the trim search",
        f".include {header}",
        f".include {netlist}",
        f".include {COILS}",
        "",
        f"Vdd vdd 0 {vdd:g}",
        f"Ilna vdd ibias {LNA_BIAS_A:g}",
        "Rlna vdd ibias 1Meg",
        f"Vvth vthsrc 0 {THRESHOLD_V:g}",
        "Rvth vthsrc vth 1k",
    ]
    lines += [f"Vcode{bit} tank{bit} 0 0" for bit in range(BITS)]
    lines += [
        "",
        "Rsource ant 0 50",
        "Xlg ant rfin coil_gate",
        "Xls src 0 coil_degen",
        "Xlna rfin src tankp tankn ibias 0 vdd 0 lna",
        "Xtank tankp tankn vdd coil_tank",
        "Xdet tankp tankn vth det_out vdd 0 det",
        "Vprobe_p tankp corep 0",
        "Vprobe_n tankn coren 0",
        "Xsro corep coren tail tank0 tank1 tank2 tank3 0 sro",
        "Itail vdd tail 0",
        "XMdiode tail tail 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58",
        "Iac tankn tankp dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *steps,
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def set_code(code, vdd):
    return [f"alter vcode{bit} dc = {level:g}" for bit, level in enumerate(code_levels(code, vdd))]


def sweep(name, core=False):
    """One .ac of the tank and its admittance written to name; with core, also the core's own."""
    lines = [
        f"ac lin {SWEEP_POINTS} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}",
        "let vd = v(tankp) - v(tankn)",
        "let g_tank = real(1/vd)",
        "let b_tank = imag(1/vd)",
    ]
    vectors = "g_tank b_tank"
    if core:
        lines += [
            "let yc = (i(vprobe_p) - i(vprobe_n))/2/vd",
            "let g_core = real(yc)",
        ]
        vectors += " g_core"
    lines += [f"wrdata {name} {vectors}", "destroy all"]
    return lines


def operating_current(name):
    """The core's supply current at the operating point, which is the tail's."""
    return ["op", "let itail_core = i(vprobe_p) + i(vprobe_n)", f"echo \"{name} = $&itail_core\"", "destroy all"]


class TankSimulator:
    def __init__(self, header, netlist, workdir, vdd, ngspice="ngspice"):
        self.header = str(Path(header).resolve())
        self.netlist = str(Path(netlist).resolve())
        self.workdir = Path(workdir)
        self.vdd = float(vdd)
        self.ngspice = ngspice

    def run(self, tag, steps, outputs):
        self.workdir.mkdir(parents=True, exist_ok=True)
        for name in outputs:
            (self.workdir / name).unlink(missing_ok=True)
        deck = self.workdir / f"tank_{tag}.sp"
        deck.write_text(tank_deck(self.header, self.netlist, self.vdd, steps))
        log = self.workdir / f"tank_{tag}.log"
        with open(log, "w") as out:
            done = subprocess.run([self.ngspice, "-b", deck.name], cwd=self.workdir, stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise MeasurementError(f"ngspice exited with {done.returncode}, see {log.name}")
        for line in text.splitlines():
            if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line:
                raise MeasurementError(f"ngspice reported {line.strip()!r} in {log.name}")
        return text

    def echoed(self, text, name):
        for line in text.splitlines():
            words = line.split("=")
            if len(words) == 2 and words[0].strip() == name:
                try:
                    return float(words[1])
                except ValueError:
                    break
        raise MeasurementError(f"{name} was not printed")

    def startup(self):
        """Tail current at start-up for the middle code, and the resonance against the tail current."""
        steps = set_code(MIDDLE_CODE, self.vdd)
        names = []
        for index, current in enumerate(DIODE_CURRENTS_A):
            name = f"startup_{index}.txt"
            names.append(name)
            steps += [f"alter itail dc = {current:g}"] + operating_current(f"itail_{index}") + sweep(name)
        text = self.run("startup", steps, names)
        tails, conductances, freqs = [], [], []
        for index, name in enumerate(names):
            table = read_table(self.workdir / name)
            scale = table["frequency"]
            f0 = resonance(scale, column(table, "b_tank", name))
            tails.append(self.echoed(text, f"itail_{index}"))
            conductances.append(at(scale, column(table, "g_tank", name), f0))
            freqs.append(f0)
        if any(b <= a for a, b in zip(tails, tails[1:])):
            raise MeasurementError("the tail current does not rise with the diode current")
        tail = startup_current(tails, conductances)
        pull = interpolate(tails, freqs, PULL_RATIOS[0] * tail) - interpolate(tails, freqs, PULL_RATIOS[1] * tail)
        return tail, pull, tails

    def codes(self, diode_current):
        """Resonance with the tail held, and the core's share of the passive tank's loss, at every code."""
        steps, names = [], []
        for code in CODES:
            passive, held = f"passive_{code}.txt", f"held_{code}.txt"
            names += [passive, held]
            steps += set_code(code, self.vdd)
            steps += ["alter itail dc = 0"] + sweep(passive, core=True)
            steps += [f"alter itail dc = {diode_current:g}"] + sweep(held)
        self.run("codes", steps, names)
        f_by_code, loss_by_code = {}, {}
        for code in CODES:
            name = f"held_{code}.txt"
            table = read_table(self.workdir / name)
            f_by_code[code] = resonance(table["frequency"], column(table, "b_tank", name))

            # The core's conductance over the tank's, tail off, at the passive tank's own resonance.
            name = f"passive_{code}.txt"
            table = read_table(self.workdir / name)
            scale = table["frequency"]
            f0 = resonance(scale, column(table, "b_tank", name))
            g_tank = at(scale, column(table, "g_tank", name), f0)
            g_core = at(scale, column(table, "g_core", name), f0)
            if g_tank <= 0:
                raise MeasurementError(f"the passive tank has no loss at code {code}")
            loss_by_code[code] = 100 * g_core / g_tank
        return f_by_code, loss_by_code


def calibrate(header, netlist, workdir, vdd):
    """Trim code whose small-signal resonance, tail held just below start-up, is nearest 2.44 GHz."""
    tank = TankSimulator(header, netlist, workdir, vdd)
    tail, pull, tails = tank.startup()
    f_by_code, loss_by_code = tank.codes(interpolate(tails, DIODE_CURRENTS_A, HOLD_RATIO * tail))
    code = nearest_code(f_by_code)
    return Calibration(code, f_by_code[code], f_by_code, loss_by_code, tail, HOLD_RATIO * tail, pull)


def resonance_at(header, netlist, workdir, vdd, code):
    """The same sweep, held at a given code: its resonance, as the code found elsewhere sees this corner."""
    found = calibrate(header, netlist, workdir, vdd)
    if code not in found.f_by_code:
        raise MeasurementError(f"no tank code {code}")
    return Calibration(code, found.f_by_code[code], found.f_by_code, found.rp_loss_by_code, found.startup_a,
                       found.hold_a, found.pull_hz)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"tank_cal: environment incomplete: {problem}", file=sys.stderr)
        return 2
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = calibrate(header, netlist, workdir, vdd)
    except (MeasurementError, OSError) as problem:
        print(f"tank_cal: {problem}", file=sys.stderr)
        return 1
    end = resource.getrusage(resource.RUSAGE_CHILDREN)

    for code in CODES:
        print(f"f_code{code}_ghz = {result.f_by_code[code] / 1e9:.5f}")
    loss_code, loss = result.worst_rp_loss
    print(f"code = {result.code}")
    print(f"f_ghz = {result.f_hz / 1e9:.5f}")
    print(f"error_mhz = {result.error_hz / 1e6:.2f}")
    print(f"max_step_mhz = {result.max_step_hz / 1e6:.2f}")
    print(f"rp_loss_pct = {loss:.2f}")
    print(f"rp_loss_code = {loss_code}")
    print(f"startup_ma = {result.startup_a * 1e3:.4f}")
    print(f"hold_ma = {result.hold_a * 1e3:.4f}")
    print(f"pull_mhz = {result.pull_hz / 1e6:.3f}")
    print(f"cpu_s = {ring_cal.cpu_seconds(start, end):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
