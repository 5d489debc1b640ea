import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_cal  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "quench_cal.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
DERATE_PCT = 5
NUM_CORES = 2
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


class FlowError(RuntimeError):
    pass


# REPORTS

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path.name} is missing")
    return path.read_text(errors="replace")


def last_count(log, pattern, what):
    found = re.findall(pattern, log)
    if not found:
        raise FlowError(f"the route log holds no {what}")
    return int(found[-1])


def route_drc_violations(report, log):
    """Violations left by the detailed router, from its DRC report and its log."""
    listed = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    logged = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "violation count")
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations and the route log {logged}")
    return logged


def antenna_violations(report, log):
    """Nets and pins breaking the antenna rule after routing, from check_antennas' report and log."""
    listed = sum(1 for line in report.splitlines() if line.strip().startswith("Net:"))
    nets = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net count")
    pins = last_count(log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin count")
    if listed != nets:
        raise FlowError(f"the antenna report lists {listed} nets and the route log {nets}")
    return nets, pins


def sta_figures(text):
    """Worst setup and hold slack, derate and the checks of one OpenSTA run."""
    for line in text.splitlines():
        if line.startswith("Error"):
            raise FlowError(f"OpenSTA: {line.strip()}")
    if "sta_done" not in text.split():
        raise FlowError("OpenSTA stopped before its last report")
    figures = {}
    for name, pattern in (("setup", r"^worst slack max (\S+)$"), ("hold", r"^worst slack min (\S+)$"),
                          ("derate_pct", r"^derate_pct = (\S+)$"), ("unannotated", r"^unannotated_loaded = (\S+)$"),
                          ("setup_problems", r"^setup_problems = (\S+)$")):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"OpenSTA printed {len(found)} lines for {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"OpenSTA's {name} is not a number: {found[0]!r}") from None
        # no timed path reads as an infinite slack
        if not math.isfinite(value):
            raise FlowError(f"OpenSTA's {name} is {found[0]}")
        figures[name] = value
    if figures["unannotated"] != 0:
        raise FlowError(f"{figures['unannotated']:g} loaded nets have no parasitics")
    if figures["setup_problems"] != 0:
        raise FlowError("check_setup found unclocked or unconstrained points")
    return figures


def flow_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(":")
        if separator and name.strip() in names:
            values[name.strip()] = value.split()
    for name in names:
        if len(values.get(name, [])) != 1:
            raise FlowError(f"the flow gives {name} as {values.get(name)}")
    return {name: values[name][0] for name in names}


# RUNS

def run(command, log, env=None, cwd=ROOT):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {Path(log).name}:\n{tail}")
    return Path(log).read_text(errors="replace")


def make_command(work_home):
    try:
        makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    except KeyError:
        raise FlowError("FLOW_HOME is not set") from None
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    return ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}", f"NUM_CORES={NUM_CORES}"]


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    workdir.mkdir(parents=True, exist_ok=True)
    # a fresh flow every time, so no stage is taken from an older run
    work_home = workdir / "orfs"
    shutil.rmtree(work_home, ignore_errors=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        make = make_command(work_home)
        run(make, workdir / "flow.log")
        names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + list(CORNERS.values())
        places = flow_variables(run(make + [f"print-{name}" for name in names], workdir / "variables.log"), names)
        results, reports, logs = (Path(places[name]) for name in names[:3])
        middle = resource.getrusage(resource.RUSAGE_CHILDREN)

        route_log = read_text(logs / "5_2_route.log")
        drc = route_drc_violations(read_text(reports / "5_route_drc.rpt"), route_log)
        antenna_nets, antenna_pins = antenna_violations(read_text(reports / "drt_antennas.log"), route_log)

        timing = {}
        for corner, variable in CORNERS.items():
            env = dict(os.environ, LIBERTY=places[variable], NETLIST=str(results / "6_final.v"),
                       SPEF=str(results / "6_final.spef"), SDC=str(SDC), DERATE_PCT=str(DERATE_PCT))
            for name in ("NETLIST", "SPEF"):
                read_text(env[name])
            text = run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], workdir / f"sta_{corner}.log", env)
            timing[corner] = sta_figures(text)
        derates = {figures["derate_pct"] for figures in timing.values()}
        if derates != {DERATE_PCT}:
            raise FlowError(f"OpenSTA applied a derate of {derates} %")
    except (FlowError, OSError) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"violations = {drc + antenna_nets + antenna_pins}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.3f}")
    print(f"derate_pct = {DERATE_PCT}")
    print(f"flow_cpu_s = {ring_cal.cpu_seconds(before, middle):.1f}")
    print(f"cpu_s = {ring_cal.cpu_seconds(before, after):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
