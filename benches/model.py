"""Block benches at the corner, then the real-number model with the calibration logic."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import at_code  # noqa: E402
import codes  # noqa: E402
import model_fit  # noqa: E402
import noisegen  # noqa: E402
import ring_cal  # noqa: E402
import rx_noise  # noqa: E402
import rxmeasure  # noqa: E402
import rxrun  # noqa: E402
import spice  # noqa: E402
import tail_cal  # noqa: E402
import tank_cal  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "quench_cal.sv", ROOT / "model" / "rx_model.sv", ROOT / "model" / "rx_model_bench.sv"]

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
SENSITIVITY_DBM = (-100.0, -40.0)     # the search range of the sensitivity estimate
WEAK_ONE_DBM = -75
CARRIER_DBM = -80
OTHER_TEMPERATURE = {"ss_cold": 85.0, "ss_hot": -20.0, "ff_cold": 85.0, "ff_hot": -20.0}
LEVEL_LIMITS = (2.0, 3.0)             # dB or mV that the carrier's 0 level may differ by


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


def growth_fit(search, tank_point):
    """The envelope law of the tail search's growth at the found code. tank_point is the tank's small-signal
    resonance near its start-up current, (tail current in mA, frequency in Hz)."""
    figures = search.figures
    sigma, decay, istart, amp, clock = (figures[name] for name in ("sigma_per_ns", "decay_per_ns", "istart_ma", "amp_v",
                                                                   "clock_ns"))
    table = model_fit.read_columns(search.tail_path, 2)
    grid, current = model_fit.tail_window(table[:, 0], table[:, 1], figures["ton_start_ns"] * 1e-9,
                                          first=WINDOW_FIRST_NS * 1e-9, last=(clock + 1.0) * 1e-9, step=STEP_NS * 1e-9)
    grid_ns, tail_ma = grid * 1e9, current * 1e3
    alpha = model_fit.gain_exponent(grid_ns, tail_ma, istart, decay, clock, figures["gain_db"])
    x_peak = (max(tail_ma) / istart) ** alpha
    growing = (model_fit.growth_current_ma(grid_ns, tail_ma, figures["crossing_ns"], figures["peak_ns"]),
               figures["f_ghz"] * 1e9)
    return {
        "detune_per_ns": model_fit.detune_table(grid_ns, tail_ma, tank_point, growing),
        "sigma_per_ns": sigma, "decay_per_ns": decay, "istart_ma": istart, "amp_v": amp, "clock_ns": clock,
        "crossing_ns": figures["crossing_ns"], "peak_ns": figures["peak_ns"], "f_ghz": figures["f_ghz"],
        "gain_db": figures["gain_db"], "tail_ma": list(tail_ma), "alpha": alpha, "x_peak": x_peak,
        "a1_v": model_fit.compression_amplitude(amp, x_peak),
    }


def comparator_offset(header, netlist, vdd, folder):
    """The comparator bench's offset at the corner, referred to the hold nodes, in volts."""
    text = at_code.deck_text(ROOT / "benches" / "comp_offset.sp", header, netlist, vdd, None, ROOT)
    log_text, _ = spice.run(text, folder, "comp_offset")
    (offset_mv,) = need(figure_map(log_text), ["offset_mv"], "the comparator bench")
    return offset_mv * 1e-3


def detector_deck(header, netlist, vdd, bursts, clock_ns, lead_ns=5.0):
    """Detector and replica driven by bursts, each a list of (ns from its on-phase start, amplitude per side),
    one every DETECTOR_SPACING_NS; each burst's level is read at the clock against lead_ns before its on-phase."""
    lines = (ROOT / "benches" / "model_det.sp").read_text().split("\n")
    points, measures = ["0 0"], []
    for index, burst in enumerate(bursts):
        at = DETECTOR_FIRST_PEAK_NS + index * DETECTOR_SPACING_NS
        points.append(f"{at + burst[0][0] - 0.05:.3f}n 0")
        points += [f"{at + t:.3f}n {v:.6g}" for t, v in burst]
        points.append(f"{at + burst[-1][0] + 0.05:.3f}n 0")
        measures += [f".meas tran before{index} find par('v(dout)-v(rout)') at={at - lead_ns:.3f}n",
                     f".meas tran after{index} find par('v(dout)-v(rout)') at={at + clock_ns:.3f}n",
                     f".meas tran level{index}_mv param='1000*(after{index}-before{index})'"]
    stop = DETECTOR_FIRST_PEAK_NS + len(bursts) * DETECTOR_SPACING_NS
    source = ["Vgrow grow 0 pwl("] + [f"+ {point}" for point in points] + ["+ )"]
    body = [*lines[1:], *source, f".tran 10p {stop:g}n 0 10p", *measures]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param vdd={vdd}", *body, ".end", ""])


def detector_bursts(growth, peaks_mv=DETECTOR_PEAKS_MV, step_ns=0.1, top=0.98):
    """The model's own envelopes, compression included, sampled every step_ns, with peaks per side of peaks_mv
    up to top of the saturated peak, and one at top of it. Returns the peaks in mV and the bursts."""
    grid = numpy.arange(WINDOW_FIRST_NS, WINDOW_FIRST_NS + len(growth["tail_ma"]) * STEP_NS - STEP_NS / 2, STEP_NS)

    def grow(seed):
        return model_fit.envelope(grid, growth["tail_ma"], growth["istart_ma"], growth["alpha"],
                                  growth["decay_per_ns"], growth["a1_v"], growth["clock_ns"], seed)[1]

    times = model_fit.envelope(grid, growth["tail_ma"], growth["istart_ma"], growth["alpha"], growth["decay_per_ns"],
                               growth["a1_v"], growth["clock_ns"], 1e-6)[0]
    keep = numpy.arange(0, times.size, max(int(round(step_ns / STEP_NS)), 1))
    highest_mv = top * growth["amp_v"] / 2 * 1e3
    peaks_mv = [peak for peak in peaks_mv if peak < highest_mv] + [highest_mv]
    bursts = []
    for peak_mv in peaks_mv:
        amplitude = grow(model_fit.seed_for_peak(2 * peak_mv * 1e-3, grow)) / 2
        bursts.append([(float(times[k]), float(amplitude[k])) for k in keep])
    return peaks_mv, bursts


def detector_bench(header, netlist, vdd, growth, folder):
    peaks_mv, bursts = detector_bursts(growth)
    text = detector_deck(header, netlist, vdd, bursts, growth["clock_ns"])
    log_text, _ = spice.run(text, folder, "model_det")
    figures = figure_map(log_text)
    levels = need(figures, [f"level{k}_mv" for k in range(len(peaks_mv))], "the detector bench")
    (baseline,) = need(figures, ["baseline_mv"], "the detector bench")
    return {"table": model_fit.detector_table([a * 1e-3 for a in peaks_mv], [v * 1e-3 for v in levels]),
            "decision_v": model_fit.decision_level(baseline)}


def noise_bench(header, netlist, vdd, celsius, folder, tank_code):
    text = at_code.deck_text(ROOT / "benches" / "model_noise.sp", header, netlist, vdd, None, ROOT)
    supply = f".param vdd={vdd}\n"
    if supply not in text:
        raise BenchError("the noise deck holds no supply line to set the source temperature after")
    text = text.replace(supply, supply + f".param source_dtemp={SOURCE_CELSIUS - celsius:.4f}\n", 1)
    text = spice.before_end(text, [f".param tank_code={tank_code}"])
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


def params_text(periods_ns, growth=None, detector=None, front=None, offset_v=0.0):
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
        front = {"eta_per_s": 1e9, "density_v2_hz": 1e-18}
        growth["detune_per_ns"] = [0.0, 0.0]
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
        case_function("detune_per_ns", growth["detune_per_ns"]),
        f"localparam real EMF_PEAK_V = {EMF_PEAK_V:.9e};",
        f"localparam int DET_POINTS = {len(detector['table'])};",
        case_function("det_amplitude_v", [a for a, _ in detector["table"]]),
        case_function("det_level_v", [v for _, v in detector["table"]]),
        f"localparam real DECISION_V = {detector['decision_v']:.9e};",
        f"localparam real OFFSET_V = {offset_v:.9e};",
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


def sensitivity_dbm(nominal, limit=PROBABILITY_LIMIT, span=SENSITIVITY_DBM):
    """Lowest carrier level at which the miss estimate is at most limit, from the nominal row's seed moments
    at -60 dBm, which scale with the EMF while the growth is linear. None if the false-1 estimate alone
    exceeds the limit or no level in the span meets it."""
    _, _, mean, sigma, threshold, _ = nominal
    if model_fit.rayleigh_above(threshold, sigma) > limit:
        return None

    def miss(dbm):
        return model_fit.rice_below(threshold, mean * 10 ** ((dbm + 60) / 20), sigma)

    low, high = span
    if miss(high) > limit:
        return None
    if miss(low) <= limit:
        return low
    for _ in range(60):
        middle = (low + high) / 2
        if miss(middle) > limit:
            low = middle
        else:
            high = middle
    return high


def noisy_levels(rows, kind):
    found = [r[2] for r in rows["noisy"] if int(r[0]) == kind]
    if len(found) != NOISY_QUENCHES:
        raise BenchError(f"the model printed {len(found)} noisy quenches of kind {kind}, not {NOISY_QUENCHES}")
    return found


def estimates(folder, periods, growth, detector, front, offset_v, code, prefix="", search=None):
    """Run the model at the codes and print its figures and noise estimates, each name after prefix."""
    text = run_model(folder, params_text(periods, growth, detector, front, offset_v), "model", False)
    figures, rows = model_fit.parse_model_log(text)
    if search is not None and int(figures["code"]) != code:
        raise BenchError(f"the model's search ended at {int(figures['code'])}, the search run at {code}")
    pattern = rows["pattern"]
    decision = detector["decision_v"] + offset_v
    result = {"ones_min_v": min(r[3] for r in pattern if r[1] == 1), "pattern": pattern,
              "weak_one_v": figures["weak_one_level_v"], "carrier_zero_v": figures["carrier_zero_level_v"]}
    if not prefix:
        print(f"prbs_errors = {int(figures['prbs_errors'])}")
        print(f"prbs_ones_min_mv = {1e3 * min(r[3] for r in rows['prbs'] if r[1] == 1):.2f}")
        print(f"prbs_ones_peak_v = {min(r[4] for r in rows['prbs'] if r[1] == 1):.4f}")
        print(f"prbs_zeros_max_mv = {1e3 * max(r[3] for r in rows['prbs'] if r[1] == 0):.3f}")
        print("model pattern: " + "".join(str(int(r[2])) for r in pattern))
        print(f"model_ones_min_mv = {1e3 * result['ones_min_v']:.2f}")
    print(f"{prefix}model pattern with the carrier in the 0s: " + "".join(str(int(r[2])) for r in rows["carrier"]))
    print(f"{prefix}carrier_errors = {int(figures['carrier_errors'])}")
    print(f"{prefix}weak_one_level_mv = {1e3 * result['weak_one_v']:.3f}")
    print(f"{prefix}carrier_zero_level_mv = {1e3 * result['carrier_zero_v']:.3f}")

    # NOISE
    zeros, ones, carried = (noisy_levels(rows, kind) for kind in (0, 1, 2))
    false_ones = sum(1 for v in zeros if v > decision)
    misses = sum(1 for v in ones if v <= decision)
    carrier_ones = sum(1 for v in carried if v > decision)
    window = window_rows(rows["window"])
    (nominal,) = window_rows(rows["nominal"])
    sensitivity = sensitivity_dbm(rows["nominal"][0])
    zero_rms = math.sqrt(sum(v * v for v in zeros) / len(zeros))
    result["zero_rms_v"] = zero_rms
    print(f"Figures below ending in _estimate are estimates of the model with its noise, {NOISY_QUENCHES} "
          f"quenches of each kind, seed {SEED}.")
    print(f"{prefix}false_ones_counted = {false_ones}")
    print(f"{prefix}misses_counted = {misses}")
    print(f"{prefix}p_false_one_estimate = {false_ones / NOISY_QUENCHES:.6g}")
    print(f"{prefix}p_miss_estimate = {misses / NOISY_QUENCHES:.6g}")
    print(f"{prefix}p_false_one_carrier_estimate = {carrier_ones / NOISY_QUENCHES:.6g}")
    print(f"{prefix}p_false_one_fit_estimate = {nominal[2]:.6g}")
    print(f"{prefix}p_miss_fit_estimate = {nominal[3]:.6g}")
    print(f"{prefix}model_gain_db_estimate = {nominal[1]:.3f}")
    print(f"{prefix}zero_mean_mv_estimate = {1e3 * sum(zeros) / len(zeros):.3f}")
    print(f"{prefix}zero_rms_mv_estimate = {1e3 * zero_rms:.3f}")
    print(f"{prefix}zero_max_mv_estimate = {1e3 * max(zeros):.3f}")
    print(f"{prefix}one_min_mv_estimate = {1e3 * min(ones):.3f}")
    span = model_fit.gain_window(window, PROBABILITY_LIMIT)
    if span is None:
        print(f"{prefix}gain window: empty, no peak tail current from {WINDOW_FACTORS[0]} to {WINDOW_FACTORS[1]} "
              "times the code's meets 1e-3 for both")
        print(f"{prefix}gain_window_width_db_estimate = 0")
    else:
        low_db, high_db, low_factor, high_factor = span
        print(f"{prefix}gain_window_low_db_estimate = {low_db:.3f}")
        print(f"{prefix}gain_window_high_db_estimate = {high_db:.3f}")
        print(f"{prefix}gain_window_width_db_estimate = {high_db - low_db:.3f}")
        print(f"{prefix}gain_window_low_factor_estimate = {low_factor:.4f}")
        print(f"{prefix}gain_window_high_factor_estimate = {high_factor:.4f}")
    if sensitivity is None:
        print(f"{prefix}sensitivity: none, the false-1 estimate alone exceeds 1e-3 or no level up to "
              f"{SENSITIVITY_DBM[1]:g} dBm keeps the miss estimate within it")
    else:
        print(f"{prefix}sensitivity_dbm_estimate = {sensitivity:.2f}")
    return result


def other_header(header, celsius, folder):
    """The corner's header at another temperature, written into folder."""
    lines = Path(header).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(found) != 1:
        raise BenchError("the corner header holds no single .temp line")
    lines[found[0]] = f".temp {celsius:g}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# TRANSISTORS AT TYPICAL

def transistor_comparison(header, netlist, folder, vdd, celsius, found_codes, model_result):
    """The receiver at the model's codes in one run: the pattern at -60 dBm, the same pattern with a -80 dBm
    carrier in its 0s, and two -75 dBm 1s; then the seeded noisy run. Each is compared with the model."""
    code, tank, tail = found_codes.ring_code, found_codes.tank_code, found_codes.tail_code
    weak = 10 ** ((WEAK_ONE_DBM + 60) / 20)
    carrier = 10 ** ((CARRIER_DBM + 60) / 20)
    head = rxmeasure.PATTERN
    pattern = head + head + "0101"
    amplitudes = ([float(bit) for bit in head] + [1.0 if bit == "1" else carrier for bit in head]
                  + [carrier, weak, carrier, weak])
    stop = rxrun.stop_time(len(pattern), found_codes.ring.f_hz)
    path, _ = rxrun.simulate(rxrun.deck_text(header, netlist, vdd, code, tank, tail, tstop=f"{stop:.4e}",
                                             pattern=pattern, amplitudes=amplitudes,
                                             stop_count=rxrun.decided_count(pattern)), str(folder), "rx")
    table = rxmeasure.read_table(path, rxmeasure.NEEDED)
    sent, decided = rxmeasure.decide(table, vdd, pattern)
    found = rxmeasure.levels(table, vdd, pattern)
    if len(found) != len(pattern):
        raise BenchError("the transistor receiver judged fewer bits than its pattern holds")
    plain, carried = slice(0, len(head)), slice(len(head), 2 * len(head))
    print(f"transistor run: sent {''.join(sent)}, decided {''.join(bit or 'x' for bit in decided)}")

    # THE PATTERN AT -60 DBM
    decisions = "".join(bit or "x" for bit in decided[plain])
    model_decisions = "".join(str(int(r[2])) for r in model_result["pattern"])
    ones = [level for bit, level in zip(sent[plain], found[plain]) if bit == "1"]
    print(f"transistor pattern: {decisions}")
    mismatches = sum(1 for a, b in zip(model_decisions, decisions) if a != b)
    print(f"transistor_ones_min_mv = {1e3 * min(ones):.2f}")
    print(f"decision_mismatches = {mismatches}")
    if min(ones) <= 0 or model_result["ones_min_v"] <= 0:
        raise BenchError("a smallest 1 level is not positive, so no level error in dB exists")
    print(f"level_error_db = {abs(20 * math.log10(model_result['ones_min_v'] / min(ones))):.3f}")

    # A CARRIER 20 DB UNDER THE 1 IN THE 0S, AND TWO 1S 15 DB UNDER IT
    errors = rxmeasure.count_errors(sent[carried], decided[carried])
    zeros = [level for bit, level in zip(sent[carried], found[carried]) if bit == "0"]
    weak_ones = [level for bit, level in zip(sent[2 * len(head):], found[2 * len(head):]) if bit == "1"]
    carrier_zero = sum(zeros) / len(zeros)
    weak_one = sum(weak_ones) / len(weak_ones)
    print(f"rx_carrier_errors = {errors}")
    print(f"rx_carrier_zero_mv = {1e3 * carrier_zero:.3f}")
    print(f"rx_weak_one_mv = {1e3 * weak_one:.3f}")
    if min(weak_one, model_result["weak_one_v"]) <= 0:
        raise BenchError("a -75 dBm 1 level is not positive, so no level error in dB exists")
    print(f"weak_one_error_db = {abs(20 * math.log10(model_result['weak_one_v'] / weak_one)):.3f}")
    error_mv = abs(1e3 * (model_result["carrier_zero_v"] - carrier_zero))
    error_db = (abs(20 * math.log10(model_result["carrier_zero_v"] / carrier_zero))
                if min(carrier_zero, model_result["carrier_zero_v"]) > 0 else math.inf)
    print(f"carrier_zero_error_mv = {error_mv:.3f}")
    print(f"carrier_zero_error_db = {error_db:.3f}")
    # Within 2 dB or within 3 mV: the smaller of the two errors over its own limit.
    print(f"carrier_zero_error_ratio = {min(error_db / LEVEL_LIMITS[0], error_mv / LEVEL_LIMITS[1]):.4f}")

    # SEEDED NOISY RUN
    pattern = rx_noise.noise_pattern(*rx_noise.SHORT)
    decided, noisy, devices, lead, trail = rx_noise.noisy_run(header, netlist, str(folder / "noisy"), vdd,
                                                             celsius + 273.15, found_codes, pattern)
    rx_noise.report(pattern, decided, noisy, devices, lead, trail, prefix="noisy_")
    rms = noisy["zero_rms_mv_estimate"] * 1e-3
    if min(rms, model_result["zero_rms_v"]) <= 0:
        raise BenchError("a noise rms is not positive, so no error in dB exists")
    print(f"noise_rms_error_db = {abs(20 * math.log10(model_result['zero_rms_v'] / rms)):.3f}")


def parameters(header, netlist, vdd, celsius, folder, ring_code, tank, fixed_tail=None, offset=None):
    """Growth, detector, front end and comparator offset at the codes; a fixed tail code skips its search, and
    a given offset skips the comparator bench. tank is the tank search's result at this temperature."""
    loads = tail_cal.tank_loads(header, netlist, str(folder / "loads"), vdd)
    search = tail_cal.search(header, netlist, str(folder / "tail"), vdd, ring_code, tank.code, loads,
                             fixed_code=fixed_tail)
    growth = growth_fit(search, (tank.hold_a * 1e3, tank.f_hz))
    detector = detector_bench(header, netlist, vdd, growth, folder / "detector")
    front = noise_bench(header, netlist, vdd, celsius, folder / "noise", tank.code)
    if offset is None:
        offset = comparator_offset(header, netlist, vdd, str(folder / "offset"))
    return search, growth, detector, front, offset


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
    except (BenchError, model_fit.FitError, noisegen.NoiseError, rxmeasure.MeasurementError, *codes.ERRORS) as problem:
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

    # TRIM CODES AND BLOCK BENCHES AT THE CODES
    tank = tank_cal.calibrate(header, netlist, str(folder / "tank"), vdd)
    tail, growth, detector, front, offset = parameters(header, netlist, vdd, celsius, folder, code, tank)
    print(f"tank_code = {tank.code}")
    print(f"tank_f_ghz = {tank.f_hz / 1e9:.5f}")
    print(f"tail_code = {tail.code}")
    print(f"sigma_per_ns = {growth['sigma_per_ns']:.4f}")
    print(f"decay_per_ns = {growth['decay_per_ns']:.4f}")
    print(f"x_peak = {growth['x_peak']:.4f}")
    print(f"alpha = {growth['alpha']:.4f}")
    print(f"saturated_v = {growth['amp_v']:.4f}")
    print(f"bench_gain_db = {growth['gain_db']:.3f}")
    print(f"clock_ns = {growth['clock_ns']:.3f}")
    print(f"decision_mv = {detector['decision_v'] * 1e3:.3f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"detector_clip_mv = {detector['table'][-1][1] * 1e3:.2f}")
    print(f"tank_gain = {front['h0']:.4g}")
    print(f"tank_f0_ghz = {front['f0_hz'] / 1e9:.4f}")
    print(f"tank_fwhm_mhz = {front['fwhm_hz'] / 1e6:.2f}")
    print(f"noise_nv_rthz = {math.sqrt(front['density_v2_hz']) * 1e9:.4f}")

    # MODEL
    result = estimates(folder / "model", periods, growth, detector, front, offset, code, search=search)

    # DRIFT
    # The codes found here, received at the other end of the temperature range at the same process and
    # supply. The ring keeps this corner's table, which sets only the model's clock.
    if corner in OTHER_TEMPERATURE:
        other = OTHER_TEMPERATURE[corner]
        drift_folder = folder / "drift"
        drift_header = other_header(header, other, drift_folder)
        drift_tank = tank_cal.resonance_at(drift_header, netlist, str(drift_folder / "tank"), vdd, tank.code)
        # The comparator's offset moves by a few tenths of a mV over the corners, so this corner's serves.
        drift_tail, drift_growth, drift_detector, drift_front, drift_offset = parameters(
            drift_header, netlist, vdd, other, drift_folder, code, drift_tank, fixed_tail=tail.code, offset=offset)
        print(f"Drift: the codes found at {celsius:g} C received at {other:g} C.")
        print(f"drift_gain_db = {drift_tail.figures['gain_db']:.3f}")
        drift = abs(drift_tail.figures["gain_db"] - tail.figures["gain_db"]) / abs(other - celsius)
        print(f"gain_drift_db_per_c = {drift:.4f}")
        print(f"drift_f_ghz = {drift_tail.figures['f_ghz']:.4f}")
        estimates(drift_folder / "model", periods, drift_growth, drift_detector, drift_front, drift_offset, code,
                  prefix="drift_")

    # TRANSISTORS AT TYPICAL
    if corner == "tt":
        ring_code = ring_cal.Calibration(code, search["f_mhz"] * 1e6, search["cal_error_pct"], code, code)
        found_codes = codes.Codes(ring_code, tank, None, tail)
        transistor_comparison(header, netlist, folder, vdd, celsius, found_codes, result)
    else:
        print(f"level comparison with the transistors: none at {corner}, where this bench runs no transistor receiver")
    return 0


if __name__ == "__main__":
    sys.exit(main())
