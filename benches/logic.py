import csv
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_cal  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/quench_cal.sv"]
BENCH = ["benches/logic/quench_cal_tb.sv"]
TOP = "quench_cal_tb"
CORNER_TABLE = "tests/cases/ring_corners.csv"

CODES = 64
F0_HZ = 7.3e6
DF_HZ = 0.09e6
REFERENCE_HZ = 10e6

PHASES = 4
K_VALUES = [round(0.80 + 0.02 * step, 2) for step in range(25)]  # 0.80 to 1.28
WINDOW_S = 12.8e-6
BAND_LOW, BAND_HIGH = 126, 130     # final counts inside the 2% band
SETTLE_CASE_CYCLES = 3

FIGURES = {
    "icarus": ["failures", "unknown_outputs", "searches", "search_us_max",
               "floor_only_results", "plus_one_only_results", "mixed_results"],
    "verilator": ["failures", "searches", "search_us_max",
                  "floor_only_results", "plus_one_only_results", "mixed_results"],
}


class BenchError(RuntimeError):
    pass


# RING TABLES

def linear_table(k):
    return [k * (F0_HZ + code * DF_HZ) for code in range(CODES)]


def flat_table(hz):
    return [hz] * CODES


def read_corner_table(path):
    """Measured f(code) in MHz by corner, from the committed CSV."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(rows)
    if next(reader, None) != ["corner", "code", "f_mhz"]:
        raise BenchError(f"{path.name}: the header must be corner,code,f_mhz")
    tables = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != 3:
            raise BenchError(f"{path.name}: row {number} has {len(fields)} fields")
        corner = fields[0].strip()
        try:
            code, f_mhz = int(fields[1]), float(fields[2])
        except ValueError:
            raise BenchError(f"{path.name}: row {number} is not a code and a frequency: {fields}") from None
        if not 0 <= code < CODES or not 0 < f_mhz < 100:
            raise BenchError(f"{path.name}: row {number} is out of range: {fields}")
        table = tables.setdefault(corner, {})
        if code in table:
            raise BenchError(f"{path.name}: {corner} code {code} is given twice")
        table[code] = f_mhz
    if not tables:
        raise BenchError(f"{path.name} holds no rows")
    return tables


def interpolate(measured_mhz):
    """f(code) in Hz at every code, linear between the measured codes."""
    codes = sorted(measured_mhz)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise BenchError(f"the table must hold codes 0 and {CODES - 1}, it holds {codes}")
    table = []
    for code in range(CODES):
        upper = next(c for c in codes if c >= code)
        lower = max(c for c in codes if c <= code)
        if upper == lower:
            f_mhz = measured_mhz[code]
        else:
            share = (code - lower) / (upper - lower)
            f_mhz = measured_mhz[lower] + share * (measured_mhz[upper] - measured_mhz[lower])
        table.append(f_mhz * 1e6)
    return table


def counting_hz(count):
    """A flat ring frequency whose floor count over a window is count and whose plus-one count is count + 1."""
    return (count + 0.5) / WINDOW_S


def cases(corner_tables):
    """(name, phases, f(code) in Hz, step in which the ring stops or -1, settling cycles) for every case."""
    found = [(f"k{k:.2f}", PHASES, linear_table(k)) for k in K_VALUES]

    # The exact boundaries: 10 MHz counts exactly 128 in a window, which passes with the floor
    # count and is too fast with the plus-one count.
    middle = linear_table(1.0)
    middle[30] = REFERENCE_HZ
    found.append(("boundary_code30", PHASES, middle))
    bottom = linear_table(REFERENCE_HZ / F0_HZ)
    bottom[0] = REFERENCE_HZ
    found.append(("boundary_code0", PHASES, bottom))
    top = linear_table(REFERENCE_HZ / (F0_HZ + 63 * DF_HZ))
    top[63] = REFERENCE_HZ
    found.append(("boundary_code63", PHASES, top))

    # out of range, fail
    found.append(("stopped", 2, flat_table(0.0)))
    found.append(("flat_5mhz", 2, flat_table(5e6)))
    found.append(("flat_20mhz", 2, flat_table(20e6)))
    found.append(("k0.75", 2, linear_table(0.75)))
    found.append(("k1.40", 2, linear_table(1.40)))

    for corner in sorted(corner_tables):
        found.append((f"corner_{corner}", PHASES, interpolate(corner_tables[corner])))
    found = [(name, phases, table, -1, 0) for name, phases, table in found]

    # The final count's band: flat rings whose two readings lie below, across and above each end.
    for count in (BAND_LOW - 2, BAND_LOW - 1, BAND_LOW, BAND_HIGH - 1, BAND_HIGH, BAND_HIGH + 1):
        found.append((f"band_count{count}", 2, flat_table(counting_hz(count)), -1, 0))

    # A ring that stops for good in each of the six trials and in the last window.
    for step in range(7):
        found.append((f"stops_in_step{step}", 2, linear_table(1.0), step, 0))

    # A ring that is stopped for three reference cycles after each change of code.
    for k in (0.90, 1.00, 1.10):
        found.append((f"settles_3_cycles_k{k:.2f}", PHASES, linear_table(k), -1, SETTLE_CASE_CYCLES))
    return found


def write_cases(path, found):
    with open(path, "w") as out:
        for name, phases, table, stop_step, settle in found:
            out.write(f"{name} {phases} {stop_step} {settle}\n")
            out.write(" ".join(f"{hz:.6f}" for hz in table) + "\n")


def expected_searches(found):
    # one search a phase, and a restart after the last
    return sum(case[1] + 1 for case in found)


# OUTPUT

def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) != 2:
            continue
        name = fields[0].strip()
        if name not in names:
            continue
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        try:
            figures[name] = float(fields[1])
        except ValueError:
            raise BenchError(f"{name} is not a number: {line.strip()!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return figures


# BUILD AND RUN

def run(command, cwd, log):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    return done.returncode, Path(log).read_text(errors="replace")


def build(simulator, workdir):
    sources = [str(ROOT / name) for name in RTL + BENCH]
    if simulator == "icarus":
        command = ["iverilog", "-g2012", "-Wall", "-o", "tb.vvp", "-s", TOP] + sources
        program = ["vvp", "-n", "tb.vvp"]
    else:
        # The ring model's delays are computed at run time and never zero.
        command = ["verilator", "--binary", "--timing", "-Wall", "--no-sched-zero-delay", "--build-jobs", "1",
                   "--Mdir", "verilator", "--top-module", TOP, "-o", "tb"] + sources
        program = ["verilator/tb"]
    status, text = run(command, workdir, workdir / "build.log")
    if status != 0:
        raise BenchError(f"{command[0]} exited with {status}, see build.log:\n{text[-2000:]}")
    if simulator == "icarus" and "warning" in text.lower():
        raise BenchError(f"iverilog warned, see build.log:\n{text[-2000:]}")
    return program


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print("usage: logic.py icarus|verilator", file=sys.stderr)
        return 2
    simulator = argv[1]
    names = FIGURES[simulator]
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / simulator)
    workdir.mkdir(parents=True, exist_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        found = cases(read_corner_table(ROOT / CORNER_TABLE))
        write_cases(workdir / "cases.txt", found)
        program = build(simulator, workdir)
        middle = resource.getrusage(resource.RUSAGE_CHILDREN)
        status, text = run(program + ["+cases=cases.txt"], workdir, workdir / "sim.log")
        if status != 0:
            raise BenchError(f"{program[0]} exited with {status}, see sim.log:\n{text[-2000:]}")
        figures = parse_figures(text, names)
        if figures["searches"] != expected_searches(found):
            raise BenchError(f"{figures['searches']:g} searches ran, {expected_searches(found)} expected")
    except (BenchError, OSError) as problem:
        print(f"logic: {problem}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    print(f"cases = {len(found)}")
    for name in names:
        print(f"{name} = {figures[name]:g}")
    print(f"build_cpu_s = {ring_cal.cpu_seconds(before, middle):.1f}")
    print(f"cpu_s = {ring_cal.cpu_seconds(before, after):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
