"""Block benches at the corner, then the real-number model with the calibration logic."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import at_code  # noqa: E402
import model_fit  # noqa: E402
import ring_cal  # noqa: E402
import rxmeasure  # noqa: E402
import rxrun  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "quench_cal.sv", ROOT / "model" / "rx_model.sv", ROOT / "model" / "rx_model_bench.sv"]
REFERENCE = ROOT / "tests" / "cases" / "rx_noise_tt_c5.toml"

EMF_PEAK_V = 2 * math.sqrt(100 * 1e-3 * 10 ** (-60 / 10))   # -60 dBm at the matched port
STEP_NS = 0.05
WINDOW_FIRST_NS = -10.0
NOISY_QUENCHES = 10000
SEED = 1
PROBABILITY_LIMIT = 1e-3
WINDOW_FACTORS = (0.3, 2.0, 49)      # lowest and highest factor on the peak tail current, and their count
SEARCH_LIMIT_NS = 200e3
DETECTOR_PEAKS_MV = (10, 25, 50, 75, 100, 150, 200, 250, 300, 400, 500, 600, 700, 800)
DETECTOR_SPACING_NS = 80.0
DETECTOR_FIRST_PEAK_NS = 100.0
SOURCE_CELSIUS = 16.85                # 290 K
OFFSET_V = 0.0                        # systematic comparator offset at a corner; mismatch is not modelled


class BenchError(RuntimeError):
    pass


# PARAMETER BENCHES

def figure_map(log_text):
    return dict(at_code.figures(log_text))


def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{bench} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def growth_bench(header, netlist, vdd, code, folder):
    text = at_code.deck_text(ROOT / "benches" / "model_growth.sp", header, netlist, vdd, code, ROOT)
    log_text, _ = spice.run(text, folder, "model_growth")
    figures = figure_map(log_text)
    sigma, decay, istart, amp, clock, ton_start, crossing, peak, f_ghz, gain = need(
        figures, ["sigma_per_ns", "decay_per_ns", "istart_ma", "amp_v", "clock_ns", "ton_start_ns", "crossing_ns",
                  "peak_ns", "f_ghz", "gain_db"], "the growth bench")
    table = model_fit.read_columns(os.path.join(folder, "model_tail.txt"), 2)
    grid, current = model_fit.tail_window(table[:, 0], table[:, 1], ton_start * 1e-9, first=WINDOW_FIRST_NS * 1e-9,
                                          last=(clock + 1.0) * 1e-9, step=STEP_NS * 1e-9)
    grid_ns, tail_ma = grid * 1e9, current * 1e3
    alpha = model_fit.pair_exponent(grid_ns, tail_ma, istart, sigma, decay, crossing)
    x_peak = (max(tail_ma) / istart) ** alpha
    return {
        "sigma_per_ns": sigma, "decay_per_ns": decay, "istart_ma": istart, "amp_v": amp, "clock_ns": clock,
        "crossing_ns": crossing, "peak_ns": peak, "f_ghz": f_ghz, "gain_db": gain, "tail_ma": list(tail_ma),
        "alpha": alpha, "x_peak": x_peak, "a1_v": model_fit.compression_amplitude(amp, x_peak),
    }


def detector_deck(header, netlist, vdd, rise_ns, fall_ns, clock_after_peak_ns, baseline_before_peak_ns):
    lines = (ROOT / "benches" / "model_det.sp").read_text().split("\n")
    terms, measures = [], []
    for index, peak_mv in enumerate(DETECTOR_PEAKS_MV):
        at = DETECTOR_FIRST_PEAK_NS + index * DETECTOR_SPACING_NS
        terms.append(f"({peak_mv * 1e-3:g}*((time > {at - 30:g}n && time <= {at:g}n) ? exp((time-{at:g}n)/{rise_ns:.4g}n) : "
                     f"((time > {at:g}n && time < {at + 30:g}n) ? exp(-(time-{at:g}n)/{fall_ns:.4g}n) : 0)))")
        measures += [f".meas tran before{index} find par('v(dout)-v(rout)') at={at - baseline_before_peak_ns:.3f}n",
                     f".meas tran after{index} find par('v(dout)-v(rout)') at={at + clock_after_peak_ns:.3f}n",
                     f".meas tran level{index}_mv param='1000*(after{index}-before{index})'"]
    stop = DETECTOR_FIRST_PEAK_NS + len(DETECTOR_PEAKS_MV) * DETECTOR_SPACING_NS
    body = [*lines[1:], f"Bgrow grow 0 v = {' + '.join(terms)}", f".tran 10p {stop:g}n 0 10p", *measures]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param vdd={vdd}", *body, ".end", ""])


def detector_bench(header, netlist, vdd, growth, folder):
    text = detector_deck(header, netlist, vdd, 1 / growth["sigma_per_ns"], 1 / growth["decay_per_ns"],
                         max(growth["clock_ns"] - growth["peak_ns"], 0.0), growth["peak_ns"] + 5.0)
    log_text, _ = spice.run(text, folder, "model_det")
    figures = figure_map(log_text)
    levels = need(figures, [f"level{k}_mv" for k in range(len(DETECTOR_PEAKS_MV))], "the detector bench")
    (baseline,) = need(figures, ["baseline_mv"], "the detector bench")
    return {"table": model_fit.detector_table([a * 1e-3 for a in DETECTOR_PEAKS_MV], [v * 1e-3 for v in levels]),
            "decision_v": model_fit.decision_level(baseline)}


def noise_bench(header, netlist, vdd, celsius, folder):
    text = at_code.deck_text(ROOT / "benches" / "model_noise.sp", header, netlist, vdd, None, ROOT)
    supply = f".param vdd={vdd}\n"
    if supply not in text:
        raise BenchError("the noise deck holds no supply line to set the source temperature after")
    text = text.replace(supply, supply + f".param source_dtemp={SOURCE_CELSIUS - celsius:.4f}\n", 1)
    spice.run(text, folder, "model_noise")
    table = model_fit.read_columns(os.path.join(folder, "model_noise.txt"), 4)
    if columns_differ(table[:, 0], table[:, 2]):
        raise BenchError("the noise spectra do not share their frequencies")
    return model_fit.front_end(table[:, 0], table[:, 1], table[:, 3])


def columns_differ(first, second):
    return any(abs(a - b) > 1e-6 * abs(a) for a, b in zip(first, second))


# MODEL

def case_function(name, values):
    cases = "\n".join(f"            {k}: return {v:.9e};" for k, v in enumerate(values))
    return (f"    function automatic real {name}(input int k);\n        case (k)\n{cases}\n"
            f"            default: return 0.0;\n        endcase\n    endfunction\n")


def params_text(periods_ns, growth=None, detector=None, front=None):
    """The model's parameters as SystemVerilog, written by benches/model.py for one corner."""
    lines = ["// Written by benches/model.py from the block benches of one corner.",
             f"localparam int SEED = {SEED};",
             f"localparam real SEARCH_LIMIT_NS = {SEARCH_LIMIT_NS:.1f};",
             case_function("ring_period_ns", periods_ns)]
    if growth is None:
        # The search run needs the ring alone; the receiver's parameters are placeholders.
        growth = {"tail_ma": [0.0, 0.0], "decay_per_ns": 1.0, "istart_ma": 1.0, "alpha": 0.5, "a1_v": 1.0,
                  "clock_ns": WINDOW_FIRST_NS}
        detector = {"table": [(1.0, 0.0), (2.0, 1.0)], "decision_v": 0.05}
        front = {"eta_per_s": 1e9, "density_v2_hz": 1e-18, "detune_rad_s": 0.0}
    clock_step = int(round((growth["clock_ns"] - WINDOW_FIRST_NS) / STEP_NS))
    lines += [
        f"localparam real STEP_NS = {STEP_NS};",
        f"localparam real TAIL_START_NS = {WINDOW_FIRST_NS};",
        f"localparam int CLOCK_STEP = {min(clock_step, len(growth['tail_ma']) - 1)};",
        f"localparam int TAIL_POINTS = {len(growth['tail_ma'])};",
        case_function("tail_ma", growth["tail_ma"]),
        f"localparam real DECAY_PER_NS = {growth['decay_per_ns']:.9e};",
        f"localparam real ISTART_MA = {growth['istart_ma']:.9e};",
        f"localparam real ALPHA = {growth['alpha']:.9e};",
        f"localparam real A1_V = {growth['a1_v']:.9e};",
        f"localparam real ETA_PER_NS = {front['eta_per_s'] * 1e-9:.9e};",
        f"localparam real NOISE_V2_NS = {front['density_v2_hz'] * 1e9:.9e};",
        f"localparam real DETUNE_PER_NS = {front['detune_rad_s'] * 1e-9:.9e};",
        f"localparam real EMF_PEAK_V = {EMF_PEAK_V:.9e};",
        f"localparam int DET_POINTS = {len(detector['table'])};",
        case_function("det_amplitude_v", [a for a, _ in detector["table"]]),
        case_function("det_level_v", [v for _, v in detector["table"]]),
        f"localparam real DECISION_V = {detector['decision_v']:.9e};",
        f"localparam real OFFSET_V = {OFFSET_V:.9e};",
        f"localparam int NOISY_QUENCHES = {NOISY_QUENCHES};",
        f"localparam real WINDOW_FACTOR_LOW = {WINDOW_FACTORS[0]};",
        f"localparam real WINDOW_FACTOR_HIGH = {WINDOW_FACTORS[1]};",
        f"localparam int WINDOW_FACTORS = {WINDOW_FACTORS[2]};",
    ]
    return "\n".join(lines) + "\n"


def run_model(folder, params, name, search_only):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.svh").write_text(params)
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-I", str(folder), *map(str, SOURCES)],
                              cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the model, see {name}.compile.log")
    command = ["vvp", "-n", str(binary)] + (["+search_only"] if search_only else [])
    ran = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}, see {name}.log")
    return ran.stdout


def search_figures(text):
    figures = {}
    for line in text.splitlines():
        match = model_fit.FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if figures.get("search_done") != 1:
        raise BenchError("the calibration logic did not finish its search in the model")
    return figures


# PROBABILITIES AND GAIN WINDOW

def window_rows(rows):
    found = []
    for factor, gain_db, mean, sigma, threshold, _ in rows:
        found.append((factor, gain_db, model_fit.rayleigh_above(threshold, sigma),
                      model_fit.rice_below(threshold, mean, sigma)))
    return found


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        corner, celsius = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as problem:
        print(f"model: environment incomplete: {problem}", file=sys.stderr)
        return 2
    begun = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        status = run(header, netlist, folder, vdd, corner, celsius)
    except (BenchError, model_fit.FitError, ring_cal.MeasurementError, spice.SimulationError,
            rxmeasure.MeasurementError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {ring_cal.cpu_seconds(begun, resource.getrusage(resource.RUSAGE_CHILDREN)):.1f}")
    return status


def run(header, netlist, folder, vdd, corner, celsius):
    # RING TABLE AND SEARCH
    ring = ring_cal.RingSimulator(header, netlist, folder / "ring", vdd)
    table = ring_cal.ring_table(ring)
    periods = model_fit.ring_periods_ns(table)
    for code in ring_cal.TABLE_CODES:
        print(f"f{code}_mhz = {table[code]:.4f}")
    search = search_figures(run_model(folder / "search", params_text(periods), "search", True))
    code = int(search["code"])
    print(f"search_us = {search['search_us']:.3f}")
    print(f"code = {code}")
    print(f"fail = {int(search['fail'])}")
    print(f"f_mhz = {search['f_mhz']:.4f}")
    print(f"cal_error_pct = {search['cal_error_pct']:.3f}", flush=True)
    if int(search["fail"]):
        # Every later figure would belong to an uncalibrated ring, so the rows that read them fail as not
        # measured.
        print("receiver model not run: the calibration logic raised fail, so there is no calibrated code")
        return 0

    # BLOCK BENCHES AT THE CALIBRATED CODE
    growth = growth_bench(header, netlist, vdd, code, folder / "growth")
    detector = detector_bench(header, netlist, vdd, growth, folder / "detector")
    front = noise_bench(header, netlist, vdd, celsius, folder / "noise")
    print(f"sigma_per_ns = {growth['sigma_per_ns']:.4f}")
    print(f"decay_per_ns = {growth['decay_per_ns']:.4f}")
    print(f"x_peak = {growth['x_peak']:.4f}")
    print(f"alpha = {growth['alpha']:.4f}")
    print(f"saturated_v = {growth['amp_v']:.4f}")
    print(f"bench_gain_db = {growth['gain_db']:.3f}")
    print(f"clock_ns = {growth['clock_ns']:.3f}")
    print(f"decision_mv = {detector['decision_v'] * 1e3:.3f}")
    print(f"detector_clip_mv = {detector['table'][-1][1] * 1e3:.2f}")
    print(f"tank_gain = {front['h0']:.4g}")
    print(f"tank_f0_ghz = {front['f0_hz'] / 1e9:.4f}")
    print(f"tank_fwhm_mhz = {front['fwhm_hz'] / 1e6:.2f}")
    print(f"noise_nv_rthz = {math.sqrt(front['density_v2_hz']) * 1e9:.4f}")

    # MODEL
    text = run_model(folder / "model", params_text(periods, growth, detector, front), "model", False)
    figures, rows = model_fit.parse_model_log(text)
    if int(figures["code"]) != code:
        raise BenchError(f"the model's search ended at {int(figures['code'])}, the search run at {code}")
    pattern = rows["pattern"]
    print(f"prbs_errors = {int(figures['prbs_errors'])}")
    print(f"prbs_ones_min_mv = {1e3 * min(r[3] for r in rows['prbs'] if r[1] == 1):.2f}")
    print(f"prbs_ones_peak_v = {min(r[4] for r in rows['prbs'] if r[1] == 1):.4f}")
    print(f"prbs_zeros_max_mv = {1e3 * max(r[3] for r in rows['prbs'] if r[1] == 0):.3f}")
    print("model pattern: " + "".join(str(int(r[2])) for r in pattern))
    model_ones_min = min(r[3] for r in pattern if r[1] == 1)
    print(f"model_ones_min_mv = {1e3 * model_ones_min:.2f}")

    # NOISE
    print("Figures below ending in _estimate are estimates of the model with its noise, "
          f"{NOISY_QUENCHES} silent and {NOISY_QUENCHES} -60 dBm quenches, seed {SEED}.")
    zeros = [r[2] for r in rows["noisy"] if r[0] == 0]
    ones = [r[2] for r in rows["noisy"] if r[0] == 1]
    if len(zeros) != NOISY_QUENCHES or len(ones) != NOISY_QUENCHES:
        raise BenchError("the model printed fewer noisy quenches than asked")
    decision = detector["decision_v"] + OFFSET_V
    false_ones = sum(1 for v in zeros if v > decision)
    misses = sum(1 for v in ones if v <= decision)
    print(f"false_ones_counted = {false_ones}")
    print(f"misses_counted = {misses}")
    print(f"p_false_one_estimate = {false_ones / NOISY_QUENCHES:.6g}")
    print(f"p_miss_estimate = {misses / NOISY_QUENCHES:.6g}")
    window = window_rows(rows["window"])
    (nominal,) = window_rows(rows["nominal"])
    print(f"p_false_one_fit_estimate = {nominal[2]:.6g}")
    print(f"p_miss_fit_estimate = {nominal[3]:.6g}")
    print(f"model_gain_db_estimate = {nominal[1]:.3f}")
    print(f"zero_mean_mv_estimate = {1e3 * sum(zeros) / len(zeros):.3f}")
    print(f"zero_max_mv_estimate = {1e3 * max(zeros):.3f}")
    largest_of_nine = model_fit.largest_of_groups(zeros, 9)
    print(f"zero_max_of_nine_mv_estimate = {1e3 * largest_of_nine:.3f}")
    print(f"one_min_mv_estimate = {1e3 * min(ones):.3f}")
    span = model_fit.gain_window(window, PROBABILITY_LIMIT)
    if span is None:
        print("gain window: empty, no peak tail current from "
              f"{WINDOW_FACTORS[0]} to {WINDOW_FACTORS[1]} times the nominal meets 1e-3 for both")
        print("gain_window_width_db_estimate = 0")
    else:
        low_db, high_db, low_factor, high_factor = span
        print(f"gain_window_low_db_estimate = {low_db:.3f}")
        print(f"gain_window_high_db_estimate = {high_db:.3f}")
        print(f"gain_window_width_db_estimate = {high_db - low_db:.3f}")
        print(f"gain_window_low_factor_estimate = {low_factor:.4f}")
        print(f"gain_window_high_factor_estimate = {high_factor:.4f}")
    if corner == "tt":
        reference = model_fit.read_reference(REFERENCE)
        print(f"reference: {reference['run']}, {reference['silent_bits']} silent bits")
        print(f"zero_mean_difference_mv_estimate = {1e3 * sum(zeros) / len(zeros) - reference['zero_mean_mv']:.3f}")
        print(f"zero_max_difference_mv_estimate = {1e3 * largest_of_nine - reference['zero_max_mv']:.3f}")

    # TRANSISTORS AT TYPICAL
    if corner == "tt":
        path, _ = rxrun.simulate(rxrun.deck_text(header, netlist, vdd, code), str(folder), "rx")
        result = rxmeasure.figures(path, vdd)
        if "ones_min_mv" not in result:
            raise BenchError("the transistor receiver judged fewer bits than the pattern holds")
        model_decisions = "".join(str(int(r[2])) for r in pattern)
        print(f"transistor pattern: {result['decisions']}")
        mismatches = sum(1 for a, b in zip(model_decisions, result["decisions"]) if a != b)
        mismatches += abs(len(model_decisions) - len(result["decisions"]))
        print(f"transistor_ones_min_mv = {result['ones_min_mv']:.2f}")
        print(f"decision_mismatches = {mismatches}")
        if result["ones_min_mv"] <= 0 or model_ones_min <= 0:
            raise BenchError("a smallest 1 level is not positive, so no level error in dB exists")
        print(f"level_error_db = {abs(20 * math.log10(1e3 * model_ones_min / result['ones_min_mv'])):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
