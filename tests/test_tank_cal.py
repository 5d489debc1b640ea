import math
import sys
import textwrap
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tank_cal  # noqa: E402


# A TANK WITH A KNOWN ANSWER

L_DIFF = 4.3e-9


def susceptance(freqs, capacitance):
    return [2 * math.pi * f * capacitance - 1 / (2 * math.pi * f * L_DIFF) for f in freqs]


def sweep():
    step = (tank_cal.SWEEP_STOP_HZ - tank_cal.SWEEP_START_HZ) / (tank_cal.SWEEP_POINTS - 1)
    return [tank_cal.SWEEP_START_HZ + k * step for k in range(tank_cal.SWEEP_POINTS)]


def test_resonance_of_an_lc_tank_on_the_coarse_grid():
    capacitance = 0.99e-12
    exact = 1 / (2 * math.pi * math.sqrt(L_DIFF * capacitance))
    found = tank_cal.resonance(sweep(), susceptance(sweep(), capacitance))
    assert abs(found - exact) < 0.05e6


def test_no_resonance_or_two_resonances_raise():
    freqs = sweep()
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.resonance(freqs, susceptance(freqs, 0.3e-12))
    twice = [math.sin(f / 0.5e8) for f in freqs]
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.resonance(freqs, twice)
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.resonance(freqs, susceptance(freqs, 0.99e-12)[:-1])


def test_falling_crossing_is_not_a_resonance():
    freqs = sweep()
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.resonance(freqs, [-b for b in susceptance(freqs, 0.99e-12)])


def test_interpolation_inside_and_outside_the_sweep():
    assert tank_cal.at([1.0, 2.0, 4.0], [10.0, 20.0, 0.0], 3.0) == pytest.approx(10.0)
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.at([1.0, 2.0], [0.0, 1.0], 2.5)


# PICKING A CODE, A STEP AND A LOSS

def test_nearest_code_in_both_orders_and_on_a_tie():
    falling = {0: 2.47e9, 1: 2.452e9, 2: 2.437e9, 3: 2.42e9}
    assert tank_cal.nearest_code(falling) == 2
    rising = {0: 2.42e9, 1: 2.437e9, 2: 2.452e9, 3: 2.47e9}
    assert tank_cal.nearest_code(rising) == 1
    assert tank_cal.nearest_code({4: 2.45e9, 5: 2.43e9}) == 4


def test_largest_step_in_both_orders():
    falling = {0: 2.50e9, 1: 2.48e9, 2: 2.45e9, 3: 2.44e9}
    assert tank_cal.max_step(falling) == pytest.approx(30e6)
    rising = {0: 2.44e9, 1: 2.45e9, 2: 2.48e9, 3: 2.50e9}
    assert tank_cal.max_step(rising) == pytest.approx(30e6)
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.max_step({0: 2.5e9, 2: 2.4e9})


def test_worst_loss_in_both_orders():
    assert tank_cal.worst_loss({0: 1.0, 1: 7.5, 2: 3.0}) == (1, 7.5)
    assert tank_cal.worst_loss({0: 7.5, 1: 1.0, 2: 3.0}) == (0, 7.5)
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.worst_loss({})


def test_startup_current_from_a_falling_conductance():
    currents = [1e-4 * k for k in range(1, 9)]
    conductances = [1.5e-3 - 3e-3 * current / 1e-3 for current in currents]
    assert tank_cal.startup_current(currents, conductances) == pytest.approx(0.5e-3)
    assert tank_cal.startup_current(currents[::-1], conductances[::-1]) == pytest.approx(0.5e-3)
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.startup_current(currents, [1e-3] * len(currents))


# READING

def test_table_is_read_by_name(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency g_tank b_tank\n 1e9 1e-3 -2e-3\n 2e9 1.1e-3 3e-3\n")
    table = tank_cal.read_table(path)
    assert table["b_tank"] == [-2e-3, 3e-3]
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.column(table, "g_core", path)


@pytest.mark.parametrize("text", [
    "",
    " frequency g_tank\n 1e9 1e-3\n",
    " frequency g_tank\n 1e9 1e-3\n 2e9\n",
    " frequency g_tank\n 1e9 1e-3\n 2e9 x\n",
    " frequency g_tank\n 1e9 1e-3\n 2e9 nan\n",
    " frequency g_tank\n 2e9 1e-3\n 1e9 1e-3\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(tank_cal.MeasurementError):
        tank_cal.read_table(tmp_path / "none.txt")


# DECK

def test_deck_drives_the_code_pins_in_order():
    assert tank_cal.code_levels(5, 1.8) == [1.8, 0.0, 1.8, 0.0]
    assert tank_cal.set_code(8, 1.62) == [f"alter vcode{bit} dc = {level:g}" for bit, level in enumerate([0, 0, 0, 1.62])]
    deck = tank_cal.tank_deck("h.spice", "n.spice", 1.8, ["op"])
    assert "Xsro corep coren tail tank0 tank1 tank2 tank3 0 sro" in deck
    assert "Iac tankn tankp dc 0 ac 1" in deck


# WHOLE SEARCH ON A STAND-IN SIMULATOR

STAND_IN = textwrap.dedent('''\
    import math, sys
    deck = open(sys.argv[2]).read().split(".control")[1]
    vdd, code, diode = VDD, 0, 0.0
    levels = [0.0] * 4

    def table(name, core):
        capacitance = 0.88e-12 + code * 14e-15
        loss = 1.5e-3 - 3.0 * 8 * diode
        with open(name, "w") as out:
            out.write(" frequency g_tank b_tank" + (" g_core" if core else "") + "\\n")
            for k in range(POINTS):
                f = START + k * (STOP - START) / (POINTS - 1)
                w = 2 * math.pi * f
                row = [f, loss, w * capacitance - 1 / (w * 4.3e-9)]
                if core:
                    row.append(1e-5 * (1 + code))
                out.write(" ".join(f"{v:.9e}" for v in row) + "\\n")

    for line in deck.splitlines():
        words = line.split()
        if line.startswith("alter vcode"):
            levels[int(words[1][5:])] = float(words[-1])
            code = sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)
        elif line.startswith("alter itail"):
            diode = float(words[-1])
        elif line.startswith("echo"):
            print(f"{words[1][1:]} = {8 * diode:.6e}")
        elif line.startswith("wrdata"):
            table(words[1], "g_core" in words)
    ''')


def stand_in(tmp_path, fail=False):
    script = tmp_path / "ngspice_stand_in.py"
    body = STAND_IN.replace("VDD", "1.8").replace("POINTS", str(tank_cal.SWEEP_POINTS))
    body = body.replace("START", repr(tank_cal.SWEEP_START_HZ)).replace("STOP", repr(tank_cal.SWEEP_STOP_HZ))
    script.write_text("import sys\nsys.exit(3)\n" if fail else body)
    launcher = tmp_path / "ngspice"
    launcher.write_text(f"#!/bin/sh\nexec {sys.executable} {script} \"$@\"\n")
    launcher.chmod(0o755)
    return str(launcher)


def simulator(tmp_path, fail=False):
    (tmp_path / "h.spice").write_text("")
    (tmp_path / "n.spice").write_text("")
    return tank_cal.TankSimulator(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "run", 1.8,
                                  ngspice=stand_in(tmp_path, fail))


def test_search_on_a_known_tank(tmp_path):
    tank = simulator(tmp_path)
    tail, pull, tails = tank.startup()
    assert tail == pytest.approx(0.5e-3, rel=1e-3)
    f_by_code, loss_by_code = tank.codes(40e-6)
    expected = {code: 1 / (2 * math.pi * math.sqrt(4.3e-9 * (0.88e-12 + code * 14e-15))) for code in range(16)}
    assert all(abs(f_by_code[code] - expected[code]) < 0.05e6 for code in range(16))
    assert tank_cal.nearest_code(f_by_code) == min(expected, key=lambda code: abs(expected[code] - 2.44e9))
    assert loss_by_code[15] == pytest.approx(100 * 16e-5 / 1.5e-3, rel=1e-3)
    assert tank_cal.worst_loss(loss_by_code)[0] == 15


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(tank_cal.MeasurementError):
        simulator(tmp_path, fail=True).startup()


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert tank_cal.main() == 2
