import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402


# ROUTING DRC

DRC_REPORT = """violation type: Short
\tsrcs: net _101_ net _102_
\tcongestion information: \n\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net _103_ PIN _104_/A
\tbbox = ( 30.0, 5.1 ) - ( 30.2, 5.3 ) on Layer met2
"""


def route_log(*counts):
    lines = []
    for count in counts:
        lines.append(f"    Completing 100% with {count} violations.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    return "\n".join(lines) + "\n"


def test_drc_known_answer():
    assert flow.route_drc_violations(DRC_REPORT, route_log(8, 2)) == 2


def test_drc_clean():
    assert flow.route_drc_violations("", route_log(8, 0)) == 0


def test_drc_takes_the_last_iteration_in_either_order():
    assert flow.route_drc_violations("", route_log(3, 0)) == 0
    with pytest.raises(flow.FlowError):
        flow.route_drc_violations("", route_log(0, 3))


def test_drc_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_drc_violations(DRC_REPORT, route_log(0))


def test_drc_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "5_route_drc.rpt")


# ANTENNAS

ANTENNA_REPORT = """Net: _200_
  Pin: _300_/A
    Layer: met1
      Partial area ratio:  512.00
      Required ratio:  400.00 (Gate area) (VIOLATED)
"""


def antenna_log(*pairs):
    lines = []
    for nets, pins in pairs:
        lines.append(f"[INFO ANT-0002] Found {nets} net violations.")
        lines.append(f"[INFO ANT-0001] Found {pins} pin violations.")
    return "\n".join(lines) + "\n"


def test_antenna_known_answer():
    assert flow.antenna_violations(ANTENNA_REPORT, antenna_log((0, 0), (1, 2))) == (1, 2)


def test_antenna_clean():
    assert flow.antenna_violations("", antenna_log((1, 1), (0, 0))) == (0, 0)


def test_antenna_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(ANTENNA_REPORT, antenna_log((0, 0)))
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("", antenna_log((0, 0), (1, 1)))


def test_antenna_log_without_counts_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("", "[INFO GRT-0012] Found 0 antenna violations.\n")


# OPENSTA

STA_OUTPUT = """derate_pct = 5
unannotated_loaded = 0
setup_problems = 0
worst slack max 43.3733
worst slack min 0.8075
Startpoint: ring_reset_sync[1]$_DFF_PN0_
            0.807   slack (MET)
sta_done
"""


def test_sta_known_answer():
    figures = flow.sta_figures(STA_OUTPUT)
    assert figures["setup"] == pytest.approx(43.3733)
    assert figures["hold"] == pytest.approx(0.8075)
    assert figures["derate_pct"] == 5


def test_sta_keeps_setup_and_hold_apart():
    text = STA_OUTPUT.replace("max 43.3733", "max 0.25").replace("min 0.8075", "min 12.5")
    figures = flow.sta_figures(text)
    assert (figures["setup"], figures["hold"]) == (0.25, 12.5)


def test_sta_negative_slack():
    figures = flow.sta_figures(STA_OUTPUT.replace("min 0.8075", "min -0.1234"))
    assert figures["hold"] == pytest.approx(-0.1234)


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.8075\n", ""),                          # hold missing
    ("worst slack max 43.3733", "worst slack max INF"),        # nothing timed
    ("worst slack max 43.3733", "worst slack max 43.3.733"),   # garbled
    ("sta_done\n", ""),                                        # stopped early
    ("derate_pct = 5\n", "Error: sta.tcl, 3 unknown command\n"),
    ("unannotated_loaded = 0", "unannotated_loaded = 3"),
    ("setup_problems = 0", "setup_problems = 2"),
    ("worst slack min 0.8075\n", "worst slack min 0.8075\nworst slack min 0.5\n"),
])
def test_sta_bad_output_fails(old, new):
    assert old in STA_OUTPUT
    with pytest.raises(flow.FlowError):
        flow.sta_figures(STA_OUTPUT.replace(old, new))


def test_sta_empty_output_fails():
    with pytest.raises(flow.FlowError):
        flow.sta_figures("")


# FLOW VARIABLES

def test_flow_variables_known_answer():
    text = "RESULTS_DIR: /a/results\nSLOW_LIB_FILES: /b/ss.lib\nmake: Leaving directory\n"
    assert flow.flow_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"]) == {
        "RESULTS_DIR": "/a/results", "SLOW_LIB_FILES": "/b/ss.lib"}


def test_flow_variables_missing_or_doubled_fail():
    with pytest.raises(flow.FlowError):
        flow.flow_variables("RESULTS_DIR: /a\n", ["RESULTS_DIR", "FAST_LIB_FILES"])
    with pytest.raises(flow.FlowError):
        flow.flow_variables("FAST_LIB_FILES: /a.lib /b.lib\n", ["FAST_LIB_FILES"])
