"""Figures of one receiver transient: decisions, detector levels, port leakage and power."""

import math
import os
import sys

import numpy

PATTERN = "101110001100"
DECISION_DELAY = 30e-9      # data is read this long after the comparator clock edge
SENT_LOOKBACK = 11e-9       # the start-up crossing lies about this long before qclk rises
LEVEL_LOOKBACK = 5e-9       # level baseline is taken this long before the on-phase
ZERO_FLOOR = 1e-3           # 0 level floor in the margin, volts
ONE_FLOOR = 1e-6            # a 1 that does not rise at all still gives a finite margin


class MeasurementError(Exception):
    pass


# READING

def read_table(path, needed):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file {path}")
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    try:
        values = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} named columns")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"{path}: a value is nan or infinite")
    step = numpy.diff(values[:, 0])
    if numpy.any(step < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    # ngspice repeats a time point at breakpoints; the later row is kept.
    values = values[numpy.append(step > 0, True)]
    table = dict(zip(names, values.T))
    missing = [name for name in needed if name.lower() not in table]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    table["time"] = table[names[0]]
    return table


# WAVEFORM PRIMITIVES

def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses level in one direction, linearly interpolated."""
    above = wave >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    start, end = wave[index], wave[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def sample(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise MeasurementError(f"sample at {at:.4g} s lies outside the record")
    return float(numpy.interp(at, time, wave))


# DECISIONS AND LEVELS

def judged_edges(table, vdd, pattern=PATTERN):
    """The qclk edges that decide the pattern's bits: from the first edge whose bit is a 1."""
    time = table["time"]
    edges = crossings(time, table["v(qclk)"], vdd / 2)
    sent = [sample(time, table["v(envelope)"], edge - SENT_LOOKBACK) > 0.5 if edge - SENT_LOOKBACK >= time[0] else False for edge in edges]
    if pattern[0] != "1":
        raise MeasurementError("the pattern must begin with a 1, which marks its start")
    if True not in sent:
        return []
    first = sent.index(True)
    return list(edges[first:first + len(pattern)])


def decide(table, vdd, pattern=PATTERN):
    """Sent and decided bits; a decision that is missing or not at a logic level is None."""
    time = table["time"]
    edges = judged_edges(table, vdd, pattern)
    sent, decided = [], []
    for position, edge in enumerate(edges):
        bit = "1" if sample(time, table["v(envelope)"], edge - SENT_LOOKBACK) > 0.5 else "0"
        if bit != pattern[position]:
            raise MeasurementError(f"bit {position} was sent as {bit}, not as the pattern's {pattern[position]}")
        sent.append(bit)
        if edge + DECISION_DELAY > time[-1]:
            decided.append(None)
            continue
        data = sample(time, table["v(data)"], edge + DECISION_DELAY)
        decided.append("1" if data > 0.7 * vdd else "0" if data < 0.3 * vdd else None)
    decided += [None] * (len(pattern) - len(edges))
    return list(pattern), decided


def count_errors(pattern, decided):
    return sum(1 for bit, decision in zip(pattern, decided) if decision != bit)


def count_false_ones(pattern, decided):
    return sum(1 for bit, decision in zip(pattern, decided) if bit == "0" and decision == "1")


def levels(table, vdd, pattern=PATTERN):
    """Rise of det_out - rep_out from 5 ns before each on-phase to the comparator clock edge."""
    time = table["time"]
    difference = table["v(xrx.det_out)"] - table["v(xrx.rep_out)"]
    starts = crossings(time, table["v(xrx.tapa)"], vdd / 2)
    found = []
    for edge in judged_edges(table, vdd, pattern):
        earlier = starts[starts < edge]
        if not len(earlier) or edge - earlier[-1] > 40e-9:
            raise MeasurementError(f"no on-phase start within 40 ns before the clock edge at {edge:.4g} s")
        baseline = sample(time, difference, earlier[-1] - LEVEL_LOOKBACK)
        found.append(sample(time, difference, edge) - baseline)
    return found


def margin_db(pattern, found):
    """Smallest 1 level over largest 0 level, 0 level floored at 1 mV."""
    ones = [level for bit, level in zip(pattern, found) if bit == "1"]
    zeros = [level for bit, level in zip(pattern, found) if bit == "0"]
    if not ones or not zeros:
        raise MeasurementError("the levels need both 1s and 0s")
    return 20 * math.log10(max(min(ones), ONE_FLOOR) / max(max(zeros), ZERO_FLOOR))


def count_misses(pattern, decided):
    return sum(1 for bit, decision in zip(pattern, decided) if bit == "1" and decision != "1")


def split_levels(pattern, found, bit, after=None):
    """Levels of the bits sent as bit, optionally only those whose previous bit was after."""
    if len(found) != len(pattern):
        raise MeasurementError(f"{len(found)} levels for a pattern of {len(pattern)} bits")
    return [level for position, level in enumerate(found)
            if pattern[position] == bit and (after is None or (position > 0 and pattern[position - 1] == after))]


# NOISE STATISTICS

def level_statistics(values):
    """Mean, rms and largest of a set of levels."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("the statistics need at least one finite level")
    return float(values.mean()), float(numpy.sqrt(numpy.mean(values ** 2))), float(values.max())


def rayleigh_sigma(values):
    """Maximum-likelihood Rayleigh sigma of noise-only levels, a negative level counting as zero."""
    values = numpy.asarray(values, dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("a Rayleigh fit needs at least two finite levels")
    clipped = numpy.maximum(values, 0.0)
    if not numpy.any(clipped > 0):
        raise MeasurementError("a Rayleigh fit needs at least one positive level")
    return float(numpy.sqrt(numpy.sum(clipped ** 2) / (2 * clipped.size)))


def rayleigh_exceedance(sigma, level):
    """Probability that a Rayleigh variable of this sigma exceeds level."""
    if not sigma > 0:
        raise MeasurementError(f"a Rayleigh sigma must be positive, not {sigma}")
    return math.exp(-max(level, 0.0) ** 2 / (2 * sigma ** 2))


def rayleigh_distance(values, sigma):
    """Kolmogorov-Smirnov distance between the levels and the fitted Rayleigh distribution."""
    ordered = numpy.sort(numpy.maximum(numpy.asarray(values, dtype=float), 0.0))
    if ordered.size == 0:
        raise MeasurementError("the distance needs at least one level")
    model = 1 - numpy.exp(-ordered ** 2 / (2 * sigma ** 2))
    above = numpy.arange(1, ordered.size + 1) / ordered.size
    below = numpy.arange(0, ordered.size) / ordered.size
    return float(max(numpy.max(above - model), numpy.max(model - below)))


def tail_fit(values, share=0.5):
    """Shifted Rayleigh, S(x) = exp(-((x - offset)/sigma)^2/2), fitted to the upper share of the levels.

    The detector compresses small levels towards zero, which bends the lower part of the distribution
    away from a Rayleigh, so only the upper part is fitted, by a straight line through sqrt(-2 ln S)
    against the level at the plotting positions S = (n - i + 0.5)/n. Returns sigma and offset.
    """
    ordered = numpy.sort(numpy.asarray(values, dtype=float))
    if ordered.size < 8 or not numpy.all(numpy.isfinite(ordered)):
        raise MeasurementError("a tail fit needs at least eight finite levels")
    rank = numpy.arange(1, ordered.size + 1)
    survival = (ordered.size - rank + 0.5) / ordered.size
    upper = rank > ordered.size * (1 - share)
    if numpy.ptp(ordered[upper]) <= 0:
        raise MeasurementError("the upper levels do not spread, so no tail fits them")
    slope, intercept = numpy.polyfit(ordered[upper], numpy.sqrt(-2 * numpy.log(survival[upper])), 1)
    if not slope > 0:
        raise MeasurementError("the upper levels do not spread, so no tail fits them")
    return float(1 / slope), float(-intercept / slope)


def tail_exceedance(sigma, offset, level):
    if not sigma > 0:
        raise MeasurementError(f"a tail sigma must be positive, not {sigma}")
    return math.exp(-((level - offset) / sigma) ** 2 / 2) if level > offset else 1.0


def gaussian_shortfall(values, level):
    """Probability, from a Gaussian fit, that a level falls below the decision level."""
    values = numpy.asarray(values, dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("a Gaussian fit needs at least two finite levels")
    spread = float(values.std(ddof=1))
    if not spread > 0:
        raise MeasurementError("the levels do not spread, so no Gaussian fits them")
    return 0.5 * math.erfc((float(values.mean()) - level) / (spread * math.sqrt(2)))


# PORT AND SUPPLY

def leak_dbm(table, start, stop):
    """Peak of the wave leaving the port, b = v(ant) - v(emf)/2, as power into 50 ohm."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasurementError("the leakage window holds no samples")
    leaving = table["v(ant)"][window] - table["v(emf)"][window] / 2
    peak = float(numpy.max(numpy.abs(leaving)))
    return 10 * math.log10(max(peak, 1e-9) ** 2 / 100 / 1e-3)


def average_power_mw(table, start, stop):
    """Average power delivered by the supply and the threshold source."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasurementError("the power window holds no samples")
    delivered = -(table["v(sup)"] * table["i(vsup)"] + table["v(vthsrc)"] * table["i(vvth)"])
    energy = numpy.trapezoid(delivered[window], time[window])
    return 1e3 * energy / (time[window][-1] - time[window][0])


# REPORT

NEEDED = ["v(qclk)", "v(data)", "v(envelope)", "v(xrx.det_out)", "v(xrx.rep_out)", "v(xrx.tapa)",
          "v(ant)", "v(emf)", "v(sup)", "i(vsup)", "v(vthsrc)", "i(vvth)"]


def figures(path, vdd, pattern=PATTERN):
    table = read_table(path, NEEDED)
    pattern, decided = decide(table, vdd, pattern)
    edges = judged_edges(table, vdd, pattern)
    result = {"errors": count_errors(pattern, decided), "false_ones": count_false_ones(pattern, decided),
              "decisions": "".join(bit or "x" for bit in decided), "sent": "".join(pattern)}
    if len(edges) == len(pattern):
        found = levels(table, vdd, pattern)
        result["margin_db"] = margin_db(pattern, found)
        result["ones_min_mv"] = 1e3 * min(level for bit, level in zip(pattern, found) if bit == "1")
        result["zeros_max_mv"] = 1e3 * max(level for bit, level in zip(pattern, found) if bit == "0")
        start, stop = edges[0] - 100e-9, edges[-1]
        result["leak_dbm"] = leak_dbm(table, start, stop)
        result["power_mw"] = average_power_mw(table, start, stop)
    return result


def report(result, stream=sys.stdout):
    print(f"sent: {result['sent']}", file=stream)
    print(f"decisions: {result['decisions']}", file=stream)
    for name in ("errors", "false_ones", "margin_db", "ones_min_mv", "zeros_max_mv", "leak_dbm", "power_mw"):
        if name in result:
            print(f"{name} = {result[name]:.6g}", file=stream)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "rx.dat")
    try:
        report(figures(path, float(os.environ.get("SIGNOFF_VDD", "1.8"))))
    except MeasurementError as error:
        print(f"rxmeasure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
