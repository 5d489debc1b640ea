import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import logic  # noqa: E402
import ring_corner_table  # noqa: E402

CSV_HEAD = "# test table\ncorner,code,f_mhz\n"


# RING TABLES

def test_linear_table_ends():
    table = logic.linear_table(1.28)
    assert len(table) == 64
    assert table[0] == pytest.approx(9.344e6)
    assert table[63] == pytest.approx(1.28 * 12.97e6)


def test_k_range():
    assert logic.K_VALUES[0] == 0.80
    assert logic.K_VALUES[-1] == 1.28


def test_boundaries_are_exactly_10mhz():
    found = {case[0]: case[2] for case in logic.cases({})}
    assert found["boundary_code30"][30] == 10e6
    assert found["boundary_code0"][0] == 10e6
    assert found["boundary_code63"][63] == 10e6
    # the codes beside each boundary stay on the line
    assert found["boundary_code30"][31] == pytest.approx(10.09e6)
    assert found["boundary_code0"][1] > 10e6
    assert found["boundary_code63"][62] < 10e6


def test_out_of_range_cases_are_present():
    found = {case[0]: case[2] for case in logic.cases({})}
    assert set(found["stopped"]) == {0.0}
    assert set(found["flat_5mhz"]) == {5e6}
    assert set(found["flat_20mhz"]) == {20e6}


def test_band_cases_read_their_counts():
    # each flat ring reads its named count as the floor and one more as the plus-one count
    found = {case[0]: case for case in logic.cases({})}
    for count in (124, 125, 126, 129, 130, 131):
        name, _, table, stop_step, settle = found[f"band_count{count}"]
        assert max(table) == min(table)
        assert int(table[0] * logic.WINDOW_S) == count
        assert (stop_step, settle) == (-1, 0)
    assert logic.BAND_LOW == 126 and logic.BAND_HIGH == 130


def test_stop_and_settle_cases():
    found = {case[0]: case for case in logic.cases({})}
    assert [found[f"stops_in_step{step}"][3] for step in range(7)] == list(range(7))
    assert {found[name][4] for name in found if name.startswith("settles_")} == {3}
    assert all(found[name][3] == -1 and found[name][4] == 0 for name in found
               if not name.startswith(("stops_", "settles_")))


def test_interpolation_known_answer():
    table = logic.interpolate({63: 13.3, 0: 7.0})
    assert table[0] == pytest.approx(7.0e6)
    assert table[30] == pytest.approx(10.0e6)
    assert table[63] == pytest.approx(13.3e6)


def test_interpolation_keeps_measured_codes():
    # 8 lies between 0 and 16 and 40 between 16 and 63, each on its own segment
    table = logic.interpolate({0: 7.0, 16: 9.0, 63: 13.7})
    assert table[16] == pytest.approx(9.0e6)
    assert table[8] == pytest.approx(8.0e6)
    assert table[40] == pytest.approx((9.0 + 24 / 47 * 4.7) * 1e6)


def test_interpolation_needs_both_ends():
    with pytest.raises(logic.BenchError):
        logic.interpolate({0: 7.0, 32: 10.5})
    with pytest.raises(logic.BenchError):
        logic.interpolate({1: 7.1, 63: 13.0})


def test_corner_cases_follow_the_csv(tmp_path):
    path = tmp_path / "ring.csv"
    path.write_text(CSV_HEAD + "tt,0,7.5\ntt,63,13.8\nss_hot,63,12.0\nss_hot,0,6.9\n")
    found = {case[0]: case[2] for case in logic.cases(logic.read_corner_table(path))}
    assert found["corner_tt"][0] == pytest.approx(7.5e6)
    assert found["corner_ss_hot"][63] == pytest.approx(12.0e6)
    assert found["corner_ss_hot"][0] == pytest.approx(6.9e6)


# CSV

def test_read_corner_table(tmp_path):
    path = tmp_path / "ring.csv"
    path.write_text(CSV_HEAD + "tt,0,7.5217\ntt,63,13.2856\nff_hot,20,9.9454\n")
    tables = logic.read_corner_table(path)
    assert tables == {"tt": {0: 7.5217, 63: 13.2856}, "ff_hot": {20: 9.9454}}


@pytest.mark.parametrize("body", [
    "tt,0\n",                          # a field short
    "tt,zero,7.5\n",                   # code not a number
    "tt,0,fast\n",                     # frequency not a number
    "tt,0,7.5\ntt,0,7.6\n",            # code given twice
    "tt,64,7.5\n",                     # code out of range
    "tt,0,-7.5\n",                     # negative frequency
    "",                                # no rows
])
def test_garbled_corner_table_fails(tmp_path, body):
    path = tmp_path / "ring.csv"
    path.write_text(CSV_HEAD + body)
    with pytest.raises(logic.BenchError):
        logic.read_corner_table(path)


def test_corner_table_needs_its_header(tmp_path):
    path = tmp_path / "ring.csv"
    path.write_text("code,corner,f_mhz\n0,tt,7.5\n")
    with pytest.raises(logic.BenchError):
        logic.read_corner_table(path)


def test_missing_corner_table_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_corner_table(tmp_path / "absent.csv")


def test_committed_corner_table_reads():
    tables = logic.read_corner_table(ROOT / logic.CORNER_TABLE)
    assert set(tables) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    for table in tables.values():
        assert {0, 1, 2, 4, 8, 16, 32, 63} <= set(table)


# CASE FILE

def test_case_file_round_trip(tmp_path):
    found = [("one", 3, [float(code) for code in range(64)], -1, 0), ("two", 2, [1e7] * 64, 4, 3)]
    path = tmp_path / "cases.txt"
    logic.write_cases(path, found)
    lines = path.read_text().splitlines()
    assert lines[0] == "one 3 -1 0"
    assert [float(v) for v in lines[1].split()] == [float(code) for code in range(64)]
    assert lines[2] == "two 2 4 3"
    assert lines[3].split()[0] == "10000000.000000"
    assert logic.expected_searches(found) == 4 + 3


# BENCH OUTPUT

OUTPUT = """FAIL k0.80 phase 1: search: code 59 fail 0, floor search gives code 58 fail 0
result k0.80 phase 1 search: code 59 fail 0 after 79.521 us
cases = 38
searches = 180
search_us_max = 92.671
failures = 3
unknown_outputs = 0
"""


def test_parse_figures_known_answer():
    figures = logic.parse_figures(OUTPUT, ["failures", "unknown_outputs", "searches", "search_us_max"])
    assert figures == {"failures": 3, "unknown_outputs": 0, "searches": 180, "search_us_max": 92.671}


def test_parse_figures_missing_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_figures(OUTPUT.replace("failures = 3\n", ""), ["failures"])


def test_parse_figures_garbled_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_figures(OUTPUT.replace("failures = 3", "failures = x3"), ["failures"])


def test_parse_figures_twice_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_figures(OUTPUT + "failures = 0\n", ["failures"])


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("", ["failures"])


# CORNER TABLE FROM RING_CAL'S OUTPUT

RING_CAL_LOG = """f0_mhz = 7.5217
f1_mhz = 7.6265
f63_mhz = 13.2856
code_floor = 26
code_plus_one = 25
code = 25
f_mhz = 9.9223
error_pct = 0.777
cpu_s = 45.6
"""


def test_ring_cal_rows_known_answer(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(RING_CAL_LOG)
    rows = ring_corner_table.corner_rows(ring_corner_table.read_figures(log), "tt")
    assert rows == [(0, 7.5217), (1, 7.6265), (25, 9.9223), (63, 13.2856)]


def test_ring_cal_rows_need_the_code():
    figures = {"f0_mhz": 7.5, "f63_mhz": 13.3, "f_mhz": 9.9}
    with pytest.raises(ring_corner_table.TableError):
        ring_corner_table.corner_rows(figures, "tt")


def test_ring_cal_rows_need_the_table():
    with pytest.raises(ring_corner_table.TableError):
        ring_corner_table.corner_rows({"code": 25, "f_mhz": 9.9}, "tt")


def test_ring_cal_rows_reject_a_conflict():
    figures = {"f0_mhz": 7.5, "f32_mhz": 10.5, "f63_mhz": 13.3, "code": 32, "f_mhz": 10.6}
    with pytest.raises(ring_corner_table.TableError):
        ring_corner_table.corner_rows(figures, "tt")


def test_ring_cal_garbled_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(RING_CAL_LOG.replace("f_mhz = 9.9223", "f_mhz = nine"))
    with pytest.raises(ring_corner_table.TableError):
        ring_corner_table.read_figures(log)


def test_ring_cal_missing_log_fails(tmp_path):
    with pytest.raises(ring_corner_table.TableError):
        ring_corner_table.read_figures(tmp_path / "command.log")


def test_written_table_reads_back(tmp_path, capsys):
    for corner in ring_corner_table.CORNERS:
        folder = tmp_path / "spec" / "ring_cal" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(RING_CAL_LOG)
    assert ring_corner_table.main(["ring_corner_table.py", str(tmp_path), "abc1234"]) == 0
    path = tmp_path / "ring.csv"
    path.write_text(capsys.readouterr().out)
    assert path.read_text().startswith("# signoff sim signoff/receiver.toml ring_cal")
    tables = logic.read_corner_table(path)
    assert tables["ff_hot"] == {0: 7.5217, 1: 7.6265, 25: 9.9223, 63: 13.2856}
