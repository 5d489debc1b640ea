import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

REFERENCE_HZ = 10e6
WINDOW_CYCLES = 128
TOO_FAST_COUNT = 129  # the count can be one above the floor, so 128 still passes
WINDOW_S = WINDOW_CYCLES / REFERENCE_HZ
F0_MHZ = 7.3
DF_MHZ = 0.09
TABLE_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
BITS = 6

IREF_A = 20e-6
SETTLE_S = 420e-9  # periods from here on are within 0.2% of those after 600 ns
PERIODS = 4
STEP_S = 0.3e-9
SLOWEST_K = 0.7  # sizes the transient so that even a slow ring gives its cycles

DEFAULT_LOADS = """\
Xload_tapa tapa 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Xload_tapb tapb 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Xload_qclk qclk 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
"""


class MeasurementError(RuntimeError):
    pass


class TooShort(MeasurementError):
    pass


@dataclass
class Calibration:
    code: int  # the worse of the two counts
    f_hz: float
    error_pct: float
    floor_code: int
    plus_one_code: int
    periods: dict = field(default_factory=dict)


# WAVEFORM

def rising_crossings(times, values, level):
    found = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if v0 < level <= v1:
            t0, t1 = times[i - 1], times[i]
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def mean_period(times, values, level, settle=SETTLE_S, periods=PERIODS):
    edges = [t for t in rising_crossings(times, values, level) if t >= settle]
    if len(edges) < periods + 1:
        raise TooShort(f"{len(edges)} rising edges after {settle:g} s, {periods + 1} needed")
    return (edges[periods] - edges[0]) / periods


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path.name}:{number}: expected time and value, got {line!r}")
        try:
            t, v = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path.name}:{number}: not a number: {line!r}") from None
        if not (math.isfinite(t) and math.isfinite(v)):
            raise MeasurementError(f"{path.name}:{number}: not finite: {line!r}")
        if times and t < times[-1]:
            raise MeasurementError(f"{path.name}:{number}: time runs backwards")
        times.append(t)
        values.append(v)
    if len(times) < 2:
        raise MeasurementError(f"{path.name} holds no waveform")
    return times, values


# SEARCH

def logic_count(period, plus_one):
    # The small slack keeps a period of exactly 100 ns at 128 despite rounding.
    count = math.floor(WINDOW_S / period * (1 + 1e-12))
    return count + 1 if plus_one else count


def search(period_of, plus_one):
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if logic_count(period_of(trial), plus_one) < TOO_FAST_COUNT:
            code = trial
    return code


def error_pct(period):
    return abs(1 / period - REFERENCE_HZ) / REFERENCE_HZ * 100


def worse_code(period_of, codes):
    return max(codes, key=lambda code: (error_pct(period_of(code)), code))


# TABLE

def fit_k(f_by_code):
    ideal = {code: F0_MHZ + code * DF_MHZ for code in f_by_code}
    return sum(f_by_code[c] * ideal[c] for c in f_by_code) / sum(ideal[c] ** 2 for c in f_by_code)


def transfer(f_by_code):
    """Least-squares fit of T = t0 + a / (b + code) over the table, or None."""
    codes = sorted(f_by_code)
    periods = [1 / f_by_code[code] for code in codes]

    def solve(b):
        x = [1 / (b + code) for code in codes]
        n, sx, sy = len(codes), sum(x), sum(periods)
        sxx = sum(v * v for v in x)
        sxy = sum(v * t for v, t in zip(x, periods))
        det = n * sxx - sx * sx
        a = (n * sxy - sx * sy) / det
        t0 = (sy - a * sx) / n
        residual = sum((t0 + a * v - t) ** 2 for v, t in zip(x, periods))
        return residual, t0, a

    low, high = 1.0, 1e4
    ratio = (5 ** 0.5 - 1) / 2
    for _ in range(200):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    b = (low + high) / 2
    _, t0, a = solve(b)
    if a <= 0 or any(1 / f_by_code[code] <= t0 for code in codes):
        return None
    return t0, a, b


def dac_units(f_by_code, t0, a, b):
    """Each code's DAC current in units, read back through the transfer T = t0 + a / (b + units)."""
    return {code: a / (1 / f_by_code[code] - t0) - b for code in f_by_code}


def max_step_pct(f_by_code):
    # The ring is not linear in its current (its detectors add a fixed delay), so
    # each bit weight is read back as DAC units through the fitted transfer before
    # the carries are summed. A plain sum of frequency weights would put the
    # 31 to 32 step near zero at tt.
    fit = transfer(f_by_code)
    if fit is None:
        t0, a, b = 0.0, 1 / DF_MHZ, F0_MHZ / DF_MHZ
    else:
        t0, a, b = fit
    units = dac_units(f_by_code, t0, a, b)
    steps = [f_by_code[1] - f_by_code[0]]
    for bit in range(1, BITS):
        below = sum(units[1 << j] for j in range(bit))
        steps.append(f_by_code[1 << bit] - 1 / (t0 + a / (b + below)))
    return max(abs(step) for step in steps) / (REFERENCE_HZ / 1e6) * 100


# DECKS

def code_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(BITS)]


def ring_deck(header, netlist, vdd, codes, names, stop, loads=DEFAULT_LOADS):
    first = code_levels(codes[0], vdd)
    lines = [
        "Quench ring for the calibration search",
        f".include {header}",
        f".include {netlist}",
        "",
        f"Vdd vdd 0 pwl(0 0 1n {vdd:g})",
        f"Iref vdd iref {IREF_A:g}",
        "Rref vdd iref 1meg",
    ]
    for bit in range(BITS):
        lines.append(f"Vcode{bit} code{bit}_src 0 pwl(0 0 1n {first[bit]:g})")
        lines.append(f"Rcode{bit} code{bit}_src code{bit} 1k")
    lines += [
        "Xring iref code0 code1 code2 code3 code4 code5 tapa tapb qclk vdd 0 ring",
        loads.rstrip(),
        "",
        ".control",
        "set num_threads=1",
        "save v(qclk)",
    ]
    # Each code is a fresh power-up in the same session, so the mismatch draw is shared.
    for code, name in zip(codes, names):
        for bit, level in enumerate(code_levels(code, vdd)):
            lines.append(f"alter @vcode{bit}[pwl] = [ 0 0 1e-9 {level:g} ]")
        lines.append(f"tran {STEP_S:g} {stop(code):g}")
        lines.append(f"wrdata {name} v(qclk)")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def predicted_stop(code, k=SLOWEST_K):
    slowest = k * (F0_MHZ + code * DF_MHZ) * 1e6
    return SETTLE_S + (PERIODS + 1.5) / slowest


class RingSimulator:
    def __init__(self, header, netlist, workdir, vdd, loads=DEFAULT_LOADS, ngspice="ngspice"):
        self.header = str(Path(header).resolve())
        self.netlist = str(Path(netlist).resolve())
        self.workdir = Path(workdir)
        self.vdd = float(vdd)
        self.loads = loads
        self.ngspice = ngspice
        self.periods = {}

    def slowest_k(self):
        # After the first code, the transient is sized from the slowest k seen so
        # far, less 10%; a ring that still falls short is run again at SLOWEST_K.
        if not self.periods:
            return SLOWEST_K
        seen = min(1e-6 / self.periods[c] / (F0_MHZ + c * DF_MHZ) for c in self.periods)
        return min(0.9 * seen, 1.0)

    def run(self, codes, tag):
        codes = [c for c in dict.fromkeys(codes) if c not in self.periods]
        if not codes:
            return
        try:
            self.simulate(codes, tag, self.slowest_k())
        except TooShort:
            self.simulate(codes, tag, SLOWEST_K)

    def simulate(self, codes, tag, k):
        self.workdir.mkdir(parents=True, exist_ok=True)
        names = [f"ring_{tag}_code{code}.txt" for code in codes]
        for name in names:
            (self.workdir / name).unlink(missing_ok=True)
        deck = self.workdir / f"ring_{tag}.sp"
        stop = lambda code: predicted_stop(code, k)
        deck.write_text(ring_deck(self.header, self.netlist, self.vdd, codes, names, stop, self.loads))
        log = self.workdir / f"ring_{tag}.log"
        with open(log, "w") as out:
            done = subprocess.run([self.ngspice, "-b", deck.name], cwd=self.workdir, stdout=out, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise MeasurementError(f"ngspice exited with {done.returncode}, see {log.name}")
        for line in log.read_text(errors="replace").splitlines():
            if line.lstrip().lower().startswith(("error", "fatal")):
                raise MeasurementError(f"ngspice reported {line.strip()!r} in {log.name}")
        for code, name in zip(codes, names):
            times, values = read_wrdata(self.workdir / name)
            self.periods[code] = mean_period(times, values, self.vdd / 2)

    def period(self, code):
        if code not in self.periods:
            self.run([code], f"c{code}")
        return self.periods[code]


def search_both(ring):
    floor_code = search(ring.period, plus_one=False)
    plus_one_code = search(ring.period, plus_one=True)
    code = worse_code(ring.period, (floor_code, plus_one_code))
    period = ring.period(code)
    return Calibration(code, 1 / period, error_pct(period), floor_code, plus_one_code, dict(ring.periods))


def calibrate(header, netlist, workdir, vdd, loads=DEFAULT_LOADS):
    """Run the logic's search on the ring alone and return the worse of both counts."""
    return search_both(RingSimulator(header, netlist, workdir, vdd, loads))


def ring_table(ring):
    # Codes that the search has already run are taken from it. Every session
    # with the same header draws the same mismatch, so a period does not depend
    # on the session it came from.
    ring.run(TABLE_CODES, "table")
    return {code: 1e-6 / ring.periods[code] for code in TABLE_CODES}


def mismatch_on(header):
    """Whether the corner header switches on the kit's mismatch, as in a sample."""
    for line in Path(header).read_text().splitlines():
        words = line.lower().replace("=", " ").split()
        if words[:2] == [".param", "mc_mm_switch"] and len(words) == 3:
            return float(words[2]) != 0
    raise MeasurementError("the corner header does not set MC_MM_SWITCH")


def cpu_seconds(before, after):
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"ring_cal: environment incomplete: {problem}", file=sys.stderr)
        return 2
    try:
        ring = RingSimulator(header, netlist, workdir, vdd)
        sample = mismatch_on(header)
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = search_both(ring)
        middle = resource.getrusage(resource.RUSAGE_CHILDREN)
        # The table feeds no row, so mismatch samples skip it.
        table = None if sample else ring_table(ring)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (MeasurementError, OSError) as problem:
        print(f"ring_cal: {problem}", file=sys.stderr)
        return 1

    if table is not None:
        for code in TABLE_CODES:
            print(f"f{code}_mhz = {table[code]:.4f}")
    print(f"code_floor = {result.floor_code}")
    print(f"code_plus_one = {result.plus_one_code}")
    print(f"code = {result.code}")
    print(f"f_mhz = {result.f_hz / 1e6:.4f}")
    print(f"error_pct = {result.error_pct:.3f}")
    if table is not None:
        print(f"k = {fit_k(table):.4f}")
        print(f"max_step_pct = {max_step_pct(table):.3f}")
        print(f"table_cpu_s = {cpu_seconds(middle, end):.1f}")
    print(f"search_cpu_s = {cpu_seconds(start, middle):.1f}")
    print(f"cpu_s = {cpu_seconds(start, end):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
