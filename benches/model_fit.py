"""Fits of the real-number model's parameters and the figures read from its log."""

import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_cal  # noqa: E402

BITS = 6
CARRIER_HZ = 2.44e9


class FitError(RuntimeError):
    pass


# READING

def read_columns(path, columns):
    """Rows of a whitespace-separated numeric file with exactly this many columns."""
    if not os.path.isfile(path):
        raise FitError(f"{os.path.basename(path)} was not written")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise FitError(f"{os.path.basename(path)}:{number}: {len(words)} columns, {columns} expected")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise FitError(f"{os.path.basename(path)}:{number}: not a number") from None
    if len(rows) < 3:
        raise FitError(f"{os.path.basename(path)} holds no data")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise FitError(f"{os.path.basename(path)}: a value is nan or infinite")
    return table


# RING

def ring_periods_ns(f_by_code_mhz):
    """Period of every code from the table of measured codes (0, the powers of two and 63).

    Each bit's weight is read back as DAC units through the ring's fitted transfer T = t0 + a / (b + u),
    and a code's units are the sum of its bits' units. Measured codes keep their own period.
    """
    needed = [0] + [1 << bit for bit in range(BITS)]
    missing = [code for code in needed if code not in f_by_code_mhz]
    if missing:
        raise FitError(f"the ring table lacks codes {missing}")
    if any(not (f > 0 and math.isfinite(f)) for f in f_by_code_mhz.values()):
        raise FitError("the ring table holds a frequency that is not positive")
    fit = ring_cal.transfer(f_by_code_mhz)
    if fit is None:
        raise FitError("the ring table does not fit T = t0 + a / (b + code)")
    t0, a, b = fit
    units = ring_cal.dac_units({code: f_by_code_mhz[code] for code in needed}, t0, a, b)
    periods = []
    for code in range(1 << BITS):
        if code in f_by_code_mhz:
            periods.append(1e3 / f_by_code_mhz[code])
            continue
        total = units[0] + sum(units[1 << bit] - units[0] for bit in range(BITS) if code >> bit & 1)
        periods.append(1e3 * (t0 + a / (b + total)))
    return periods


# FRONT END

def front_end(frequency, output_density, input_density, carrier=CARRIER_HZ):
    """Tank transfer from the EMF and its input-referred noise, from a .noise sweep.

    The transfer is output over input-referred noise at each frequency. Its peak h0 and half-power
    width give the envelope's injection eta = h0 pi fwhm (1/s), because at resonance the envelope of
    a tank decaying at pi fwhm settles at h0 times the EMF. The density is the output noise power over
    the transfer's power bandwidth, so that the envelope model gives the same output noise.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    output_density = numpy.asarray(output_density, dtype=float)
    input_density = numpy.asarray(input_density, dtype=float)
    if not (frequency.size == output_density.size == input_density.size) or frequency.size < 5:
        raise FitError("the noise sweep needs matching columns of at least five points")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise FitError("the noise sweep's frequencies do not rise")
    if numpy.any(output_density <= 0) or numpy.any(input_density <= 0):
        raise FitError("the noise sweep holds a density that is not positive")
    transfer = output_density / input_density
    power = transfer ** 2
    peak = int(numpy.argmax(power))
    if peak == 0 or peak == frequency.size - 1:
        raise FitError("the tank's peak lies at the edge of the sweep")
    half = power[peak] / 2
    below = numpy.nonzero(power[:peak] < half)[0]
    above = numpy.nonzero(power[peak:] < half)[0]
    if not below.size or not above.size:
        raise FitError("the sweep does not reach both half-power points")
    i = below[-1]
    low = frequency[i] + (half - power[i]) / (power[i + 1] - power[i]) * (frequency[i + 1] - frequency[i])
    j = peak + above[0]
    high = frequency[j - 1] + (half - power[j - 1]) / (power[j] - power[j - 1]) * (frequency[j] - frequency[j - 1])
    fwhm = high - low
    h0 = float(numpy.sqrt(power[peak]))
    density = float(numpy.trapezoid(output_density ** 2, frequency) / numpy.trapezoid(power, frequency))
    centre = (low + high) / 2
    return {
        "h0": h0,
        "fwhm_hz": float(fwhm),
        "f0_hz": float(centre),
        "eta_per_s": h0 * math.pi * fwhm,
        "density_v2_hz": density,
        "detune_rad_s": 2 * math.pi * (carrier - centre),
    }


# OSCILLATOR

def tail_window(times, current, on_start, first=-10e-9, last=30e-9, step=50e-12):
    """Tail current on a uniform grid relative to the on-phase start."""
    times = numpy.asarray(times, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if times.size != current.size or times.size < 2:
        raise FitError("the tail waveform needs matching time and current columns")
    if on_start + first < times[0] or on_start + last > times[-1]:
        raise FitError("the tail waveform does not cover the window around the on-phase")
    grid = numpy.arange(first, last + step / 2, step)
    return grid, numpy.interp(on_start + grid, times, current)


def small_signal_gain_db(grid_ns, tail_ma, start_ma, alpha, decay_per_ns, clock_ns):
    """Small-signal gain from the first point before the clock where x passes 1 to the envelope's peak, as the
    model's growth_db sums it."""
    grid_ns = numpy.asarray(grid_ns, dtype=float)
    tail_ma = numpy.asarray(tail_ma, dtype=float)
    x = numpy.where(tail_ma > 0, numpy.maximum(tail_ma, 0.0) / start_ma, 0.0) ** alpha
    above = numpy.nonzero((x > 1.0) & (grid_ns < clock_ns))[0]
    if not above.size:
        raise FitError(f"the pair never passes start-up before the clock with exponent {alpha}")
    step = grid_ns[1] - grid_ns[0]
    total = numpy.cumsum(decay_per_ns * (x[above[0]:] - 1.0) * step)
    return float(20 / math.log(10) * max(total.max(), 0.0))


def gain_exponent(grid_ns, tail_ma, start_ma, decay_per_ns, clock_ns, gain_db):
    """alpha in x = (i / i_start)^alpha, chosen so that the small-signal gain from the crossing to the peak
    equals the bench's gain. Levels below clipping follow that gain, which the slope of a part of the
    growth misses by a dB or more at the gains of the trimmed tail."""
    if not (start_ma > 0 and decay_per_ns > 0 and gain_db > 0):
        raise FitError(f"no growth law from i_start {start_ma} mA, decay {decay_per_ns}/ns and {gain_db} dB")

    def excess(alpha):
        return small_signal_gain_db(grid_ns, tail_ma, start_ma, alpha, decay_per_ns, clock_ns) - gain_db

    low, high = 0.02, 5.0
    if excess(low) * excess(high) > 0:
        raise FitError(f"no exponent from {low} to {high} gives the bench's gain of {gain_db} dB")
    for _ in range(100):
        middle = (low + high) / 2
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def envelope(grid_ns, tail_ma, start_ma, alpha, decay_per_ns, a1_v, clock_ns, seed_v, after_ns=20.0):
    """Differential envelope that grows from a seed at the crossing as the model grows it, with compression,
    and decays at the tank's rate after the tail window. Returns times from the window's start (ns) and
    amplitudes; before the crossing the envelope holds the seed."""
    grid_ns = numpy.asarray(grid_ns, dtype=float)
    tail_ma = numpy.asarray(tail_ma, dtype=float)
    if not (seed_v > 0 and a1_v > 0):
        raise FitError(f"an envelope needs a positive seed and compression amplitude, not {seed_v}, {a1_v}")
    x = numpy.where(tail_ma > 0, numpy.maximum(tail_ma, 0.0) / start_ma, 0.0) ** alpha
    above = numpy.nonzero((x > 1.0) & (grid_ns < clock_ns))[0]
    if not above.size:
        raise FitError("the pair never passes start-up before the clock")
    step = grid_ns[1] - grid_ns[0]
    tail_steps = int(round(after_ns / step))
    amplitude = numpy.full(grid_ns.size + tail_steps, seed_v)
    value = seed_v
    for k in range(above[0], grid_ns.size + tail_steps):
        ratio = x[k] if k < grid_ns.size else 0.0
        amplitude[k] = value
        value *= math.exp(decay_per_ns * (ratio / (1 + (value / a1_v) ** 2) - 1) * step)
    times = grid_ns[0] + step * numpy.arange(amplitude.size)
    return times, amplitude


def seed_for_peak(peak_v, grow, low=1e-9, high=10.0):
    """Seed whose envelope, from grow(seed), peaks at peak_v, by bisection in log seed."""
    if not grow(low).max() < peak_v < grow(high).max():
        raise FitError(f"no seed from {low} to {high} V gives a peak of {peak_v} V")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if grow(middle).max() < peak_v:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def detune_table(grid_ns, tail_ma, low, high, carrier=CARRIER_HZ):
    """Carrier's offset from the tank in rad/ns at each point of the tail window. The tank's frequency moves
    linearly with the pair's current through two measured points, low and high, each (current in mA,
    frequency in Hz): the small-signal resonance near the start-up current and the frequency of the growth."""
    (i_low, f_low), (i_high, f_high) = low, high
    if not (0 <= i_low < i_high and f_low > 0 and f_high > 0):
        raise FitError(f"no frequency law through ({i_low} mA, {f_low} Hz) and ({i_high} mA, {f_high} Hz)")
    current = numpy.asarray(tail_ma, dtype=float)
    frequency = f_low + (f_high - f_low) * (current - i_low) / (i_high - i_low)
    return list(2 * math.pi * (carrier - frequency) * 1e-9)


def growth_current_ma(grid_ns, tail_ma, crossing_ns, peak_ns, first=2.0):
    """Mean tail current over the part of the growth whose carrier frequency the growth bench reads."""
    grid_ns = numpy.asarray(grid_ns, dtype=float)
    inside = (grid_ns >= crossing_ns + first) & (grid_ns <= peak_ns)
    if inside.sum() < 2:
        raise FitError(f"no tail current between {crossing_ns + first} and {peak_ns} ns")
    return float(numpy.mean(numpy.asarray(tail_ma, dtype=float)[inside]))


def compression_amplitude(saturated_v, x_peak):
    """A1 in x / (1 + (A/A1)^2), so that the tank saturates at the measured amplitude at x_peak."""
    if not (saturated_v > 0 and x_peak > 1):
        raise FitError(f"no saturation law from {saturated_v} V at x_peak {x_peak}")
    return saturated_v / math.sqrt(x_peak - 1)


# DETECTOR

def detector_table(amplitudes, levels):
    """Amplitude per side and level, sorted, with the level held at its running maximum (clipping)."""
    if len(amplitudes) != len(levels) or len(amplitudes) < 3:
        raise FitError("the detector table needs at least three amplitudes with their levels")
    pairs = sorted(zip(amplitudes, levels))
    if any(not (a > 0 and math.isfinite(a) and math.isfinite(v)) for a, v in pairs):
        raise FitError("the detector table holds an amplitude that is not positive or a level that is not finite")
    if len({a for a, _ in pairs}) != len(pairs):
        raise FitError("the detector table repeats an amplitude")
    held, highest = [], -math.inf
    for amplitude, level in pairs:
        highest = max(highest, level)
        held.append((amplitude, highest))
    if held[-1][1] <= held[0][1]:
        raise FitError("the detector level does not rise with the amplitude")
    return held


def decision_level(baseline_mv):
    """The hold nodes rest (1 - r) vth times the followers' gain apart, which is the decision level."""
    if not (baseline_mv < 0 and math.isfinite(baseline_mv)):
        raise FitError(f"the detector's rest difference must be negative, not {baseline_mv} mV")
    return -baseline_mv / 1e3


# PROBABILITIES

def rayleigh_above(threshold, sigma):
    if not sigma > 0:
        raise FitError(f"a Rayleigh sigma must be positive, not {sigma}")
    return math.exp(-max(threshold, 0.0) ** 2 / (2 * sigma ** 2))


def _bessel_i0_scaled(x):
    x = numpy.asarray(x, dtype=float)
    small = x < 500
    out = numpy.empty_like(x)
    out[small] = numpy.i0(x[small]) * numpy.exp(-x[small])
    big = x[~small]
    out[~small] = (1 + 1 / (8 * big) + 9 / (128 * big ** 2)) / numpy.sqrt(2 * math.pi * big)
    return out


def rice_below(threshold, mean, sigma, points=8001):
    """Probability that a Rice variable (mean amplitude, per-component sigma) stays below threshold."""
    if not sigma > 0 or mean < 0:
        raise FitError(f"a Rice distribution needs a positive sigma and a mean of at least 0, not {sigma}, {mean}")
    if threshold <= 0:
        return 0.0
    radius = numpy.linspace(0.0, threshold, points)
    density = (radius / sigma ** 2 * numpy.exp(-((radius - mean) ** 2) / (2 * sigma ** 2))
               * _bessel_i0_scaled(radius * mean / sigma ** 2))
    return float(min(numpy.trapezoid(density, radius), 1.0))


def gain_window(rows, limit=1e-3):
    """Widest run of rows (factor, gain_db, p_false, p_miss), in rising factor, where both are at most limit.

    Each edge is interpolated in log probability towards the neighbouring row outside. Returns
    (low_db, high_db, low_factor, high_factor), or None when no row meets the limit.
    """
    if len(rows) < 2:
        raise FitError("the gain window needs at least two factors")
    rows = list(rows)
    if any(rows[k + 1][0] <= rows[k][0] for k in range(len(rows) - 1)):
        raise FitError("the gain window's factors must rise")
    worst = [max(p_false, p_miss) for _, _, p_false, p_miss in rows]
    runs, begin = [], None
    for k, p in enumerate(worst + [math.inf]):
        if p <= limit and begin is None:
            begin = k
        elif p > limit and begin is not None:
            runs.append((begin, k - 1))
            begin = None
    if not runs:
        return None
    first, last = max(runs, key=lambda run: rows[run[1]][1] - rows[run[0]][1])

    def edge(inside, outside):
        p_in, p_out = max(worst[inside], 1e-300), max(worst[outside], 1e-300)
        share = (math.log(limit) - math.log(p_in)) / (math.log(p_out) - math.log(p_in))
        share = min(max(share, 0.0), 1.0)
        return tuple(rows[inside][i] + share * (rows[outside][i] - rows[inside][i]) for i in (1, 0))

    low_db, low_factor = edge(first, first - 1) if first > 0 else (rows[first][1], rows[first][0])
    high_db, high_factor = edge(last, last + 1) if last < len(rows) - 1 else (rows[last][1], rows[last][0])
    return low_db, high_db, low_factor, high_factor


# MODEL LOG

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)$")


def parse_model_log(text):
    """Figures and the rows of pattern, PRBS, noisy quenches and gain window from the model's output."""
    figures, rows = {}, {"prbs": [], "pattern": [], "carrier": [], "noisy": [], "nominal": [], "window": []}
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"unreadable figure line {line!r}") from None
            continue
        words = line.split()
        if words and words[0] in rows:
            try:
                rows[words[0]].append([float(word) for word in words[1:]])
            except ValueError:
                raise FitError(f"unreadable row {line!r}") from None
    if figures.get("model_finished") != 1:
        raise FitError("the model did not finish")
    if len(rows["nominal"]) != 1:
        raise FitError("the model printed no single nominal row")
    return figures, rows
