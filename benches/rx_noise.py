"""Receiver at the corner's codes with seeded thermal and channel noise: false 1s and misses at -60 dBm."""

import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402
import noisegen  # noqa: E402
import rxmeasure  # noqa: E402
import rxrun  # noqa: E402

DECISION_LEVEL = 46e-3      # 60 mV at the detector gates times a follower gain of 0.78
SHORT = (9, 3)              # silent bits and 1s of the CI run
SEED = 1

# The sources are on only while gate1 and gate4 of the ring are both low, from one stage delay before
# each on-phase to one stage delay after it. Off-phase noise dies in the tank long before the next
# start-up, and the noise outside the window doubled the time steps of the run.
WINDOW = ("Bnoise_window noise_window 0 V=0.25*(1 + tanh(({vdd/2} - v(xrx.xring.gate1))/0.05))"
          "*(1 + tanh(({vdd/2} - v(xrx.xring.gate4))/0.05))")
WINDOW_GUARD = 5e-9         # least time that the window must open before each start-up and stay open after it


def window_margins(table):
    """Least time from the window's opening to a start-up crossing, and from the tail's fall to its closing."""
    time, window = table["time"], table["v(noise_window)"]
    rises = rxrun.tail_crossings(table)
    falls = rxrun.tail_crossings(table, rising=False)
    opens = rxmeasure.crossings(time, window, 0.5)
    closes = rxmeasure.crossings(time, window, 0.5, rising=False)
    leads, trails = [], []
    for rise in rises[rises > 100e-9]:
        fall = falls[falls > rise]
        before, after = opens[opens < rise], closes[closes > rise]
        if not len(fall) or not len(after):
            continue
        leads.append(rise - before[-1] if len(before) else 0.0)
        trails.append(after[0] - fall[0])
    if not leads:
        raise rxmeasure.MeasurementError("no on-phase was found to check the noise window against")
    return min(leads), min(trails)


def noise_pattern(zeros, ones):
    """Each 1 followed by an even share of the silent bits, so some 0s follow a 1 and the rest a 0."""
    if ones < 1 or zeros < ones:
        raise ValueError(f"the pattern needs at least one 1 and as many 0s as 1s, not {zeros} and {ones}")
    share, extra = divmod(zeros, ones)
    return "".join("1" + "0" * (share + (1 if index < extra else 0)) for index in range(ones))


def lengths(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--zeros", type=int, default=int(os.environ.get("RX_NOISE_ZEROS", SHORT[0])))
    parser.add_argument("--ones", type=int, default=int(os.environ.get("RX_NOISE_ONES", SHORT[1])))
    options = parser.parse_args(argv)
    return options.zeros, options.ones


def statistics(pattern, decided, found):
    """Counts, level statistics and the fitted probabilities of one noisy run."""
    zeros = rxmeasure.split_levels(pattern, found, "0")
    ones = rxmeasure.split_levels(pattern, found, "1")
    sigma = rxmeasure.rayleigh_sigma(zeros)
    tail_sigma, tail_offset = rxmeasure.tail_fit(zeros)
    rayleigh = rxmeasure.rayleigh_exceedance(sigma, DECISION_LEVEL)
    tail = rxmeasure.tail_exceedance(tail_sigma, tail_offset, DECISION_LEVEL)
    zero_mean, zero_rms, zero_max = rxmeasure.level_statistics(zeros)
    one_mean, _, _ = rxmeasure.level_statistics(ones)
    return {
        "false_ones": rxmeasure.count_false_ones(pattern, decided),
        "misses": rxmeasure.count_misses(pattern, decided),
        "zeros_judged": len(zeros),
        "ones_judged": len(ones),
        "zero_mean_mv_estimate": 1e3 * zero_mean,
        "zero_rms_mv_estimate": 1e3 * zero_rms,
        "zero_max_mv_estimate": 1e3 * zero_max,
        "zero_after_one_max_mv_estimate": 1e3 * rxmeasure.level_statistics(rxmeasure.split_levels(pattern, found, "0", after="1"))[2],
        "zero_after_zero_max_mv_estimate": 1e3 * rxmeasure.level_statistics(rxmeasure.split_levels(pattern, found, "0", after="0"))[2],
        "rayleigh_sigma_mv_estimate": 1e3 * sigma,
        "rayleigh_ks_distance_estimate": rxmeasure.rayleigh_distance(zeros, sigma),
        "p_false_one_rayleigh_estimate": rayleigh,
        "tail_sigma_mv_estimate": 1e3 * tail_sigma,
        "tail_offset_mv_estimate": 1e3 * tail_offset,
        "p_false_one_tail_estimate": tail,
        # The larger of the two, so that a poor Rayleigh fit cannot hide a heavy tail.
        "p_false_one_estimate": max(rayleigh, tail),
        "one_mean_mv_estimate": 1e3 * one_mean,
        "one_std_mv_estimate": 1e3 * float(numpy.std(ones, ddof=1)),
        "one_min_mv_estimate": 1e3 * min(ones),
        "miss_sigmas_estimate": (one_mean - DECISION_LEVEL) / float(numpy.std(ones, ddof=1)),
        "p_miss_estimate": rxmeasure.gaussian_shortfall(ones, DECISION_LEVEL),
    }


def noisy_run(header, netlist, folder, vdd, kelvin, found_codes, pattern):
    """The seeded noisy receiver at the codes; returns the decisions, the statistics, the injected densities
    and the noise window's least lead and trail."""
    found = noisegen.characterise(header, netlist, os.path.join(folder, "devices"), vdd, kelvin)
    stop = rxrun.stop_time(len(pattern), found_codes.ring.f_hz)
    text = rxrun.deck_text(header, netlist, vdd, found_codes.ring_code, found_codes.tank_code, found_codes.tail_code,
                           tstop=f"{stop:.4e}", pattern=pattern,
                           extra=[*noisegen.include_lines(found, seed=SEED, window="noise_window"), WINDOW],
                           written=["v(noise_window)"], stop_count=rxrun.decided_count(pattern))
    path, _ = rxrun.simulate(text, folder, "rx_noise")
    table = rxmeasure.read_table(path, [*rxmeasure.NEEDED, "v(xrx.tail)", "v(noise_window)"])
    lead, trail = window_margins(table)
    if min(lead, trail) < WINDOW_GUARD:
        raise rxmeasure.MeasurementError(f"the noise window opens {lead * 1e9:.3g} ns before a start-up and "
                                         f"closes {trail * 1e9:.3g} ns after an on-phase")
    sent, decided = rxmeasure.decide(table, vdd, pattern)
    if None in decided:
        raise rxmeasure.MeasurementError(f"some bits were not decided: {''.join(bit or 'x' for bit in decided)}")
    return decided, statistics(sent, decided, rxmeasure.levels(table, vdd, pattern)), found, lead, trail


def report(pattern, decided, result, found, lead, trail, prefix=""):
    print(f"sent: {pattern}")
    print(f"decisions: {''.join(decided)}")
    print(f"{prefix}lna_input_gamma = {found['lna_input_gamma']:.4g}")
    print(f"{prefix}window_lead_ns = {lead * 1e9:.4g}")
    print(f"{prefix}window_trail_ns = {trail * 1e9:.4g}")
    print("Figures below ending in _estimate are estimates from one seeded noisy transient.")
    for name, value in result.items():
        print(f"{prefix}{name} = {value:.6g}")
    print(f"{prefix}decision_level_mv = {1e3 * DECISION_LEVEL:.4g}")


def main(argv=None):
    zeros, ones = lengths(argv)
    pattern = noise_pattern(zeros, ones)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    begun = os.times()
    try:
        found_codes = codes.find(header, netlist, folder, vdd)
        decided, result, found, lead, trail = noisy_run(header, netlist, folder, vdd, kelvin, found_codes, pattern)
    except (*codes.ERRORS, noisegen.NoiseError, rxrun.SimulationError, rxmeasure.MeasurementError) as error:
        print(f"rx_noise: {error}", file=sys.stderr)
        return 1
    print(f"code = {found_codes.ring_code}")
    print(f"tank_code = {found_codes.tank_code}")
    print(f"tail_code = {found_codes.tail_code}")
    report(pattern, decided, result, found, lead, trail)
    ended = os.times()
    print(f"cpu_s = {ended.children_user - begun.children_user + ended.children_system - begun.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
