"""Receiver transients for the command benches: the rx_typ deck at a given code, supply and window."""

import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rxmeasure  # noqa: E402
import spice  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "rx_typ.sp")
RIPPLE_PERIOD = 1 / 24e6
RIPPLE_PP = 0.1
RIPPLE_EDGE = 1e-9
RIPPLE_START = 150e-9
RIPPLE_LEAD = 50     # ns from the count's step to the next start-up crossing at 10 MHz
RIPPLE_GAP = 10      # ns, least time from the last dropped edge to the predicted start-up
TAIL_MIDDLE = 0.45   # V, middle of the tail gate's swing


SimulationError = spice.SimulationError


def deck_text(header, netlist, vdd, code, tank_code=None, tail_code=None, supply=None, tstop=None, power_dbm=None,
              template=DECK, pattern=None, amplitudes=None, background=0.0, extra=(), written=(), stop_count=None):
    """The bench deck with the corner's header and cells, the ring code and, if given, the tank and tail trim
    codes, another supply line, RF level, bit pattern, EMF amplitudes of the pattern's bits against the RF
    level with the amplitude of every other bit, extra lines (placed ahead of the analysis), vectors written
    besides the template's, and a bit count at which the transient ends before tstop."""
    with open(template) as stream:
        lines = stream.read().split("\n")
    body = spice.absolute_includes([line for line in lines[1:] if line.strip().lower() != ".end"])
    if supply is not None:
        body[single_line(body, "vsup")] = supply
    if pattern is not None:
        body[single_line(body, "bbit")] = pattern_line(pattern)
    if amplitudes is not None:
        index = single_line(body, "bemf")
        if "v(envelope)*" not in body[index]:
            raise SimulationError("the bench deck's Bemf line does not scale the carrier by v(envelope)")
        body[index] = "\n".join([*amplitude_lines(amplitudes, background),
                                 body[index].replace("v(envelope)*", "v(rf_envelope)*")])
    if extra:
        body[single_line(body, ".option")] = "\n".join([*extra, body[single_line(body, ".option")]])
    if written:
        for name in (".save", "wrdata"):
            index = single_line(body, name)
            body[index] = " ".join([body[index], *written])
    if stop_count is not None:
        index = single_line(body, "run")
        body[index] = f"stop when v(count) > {stop_count}\n{body[index]}"
        # The stop reads the count from the saved vectors.
        body[single_line(body, ".save")] += " v(count)"
    overrides = [f".param vdd={vdd}", f".param code={code}"]
    if tank_code is not None:
        overrides.append(f".param tank_code={tank_code}")
    if tail_code is not None:
        overrides.append(f".param tail_code={tail_code}")
    if tstop is not None:
        overrides.append(f".param tstop={tstop}")
    if power_dbm is not None:
        overrides.append(f".param prf_dbm={power_dbm}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param vdd={vdd}", *body, *overrides, ".end", ""])


def single_line(body, name):
    found = [index for index, line in enumerate(body) if re.match(rf"(?i)^{re.escape(name)}(\s|$)", line)]
    if len(found) != 1:
        raise SimulationError(f"the bench deck must hold exactly one {name} line")
    return found[0]


def pattern_line(pattern):
    """The Bbit line that sends the pattern at counts 1 to N, with count 0 and every later count silent."""
    if not pattern or set(pattern) - {"0", "1"}:
        raise SimulationError(f"a pattern is a string of 0s and 1s, not {pattern!r}")
    points = ["-1,0", "0.5,0"]
    for count, bit in enumerate(pattern, start=1):
        points += [f"{count - 0.49:g},{bit}", f"{count + 0.5:g},{bit}"]
    points += [f"{len(pattern) + 0.51:g},0", f"{len(pattern) + 100},0"]
    return f"Bbit bit 0 V=pwl(v(count), {', '.join(points)})"


def amplitude_lines(amplitudes, background=0.0):
    """Lines that scale the carrier of each pattern bit by its amplitude (counts 1 to N) and every other count by
    the background, through the same 0.4 ns edge as the bit envelope."""
    if not amplitudes or any(not 0 <= value <= 10 for value in [*amplitudes, background]):
        raise SimulationError(f"amplitudes lie from 0 to 10, not {amplitudes} with {background}")
    points = [f"-1,{background:g}", f"0.5,{background:g}"]
    for count, value in enumerate(amplitudes, start=1):
        points += [f"{count - 0.49:g},{value:g}", f"{count + 0.5:g},{value:g}"]
    points += [f"{len(amplitudes) + 0.51:g},{background:g}", f"{len(amplitudes) + 100},{background:g}"]
    return [f"Blevel level 0 V=pwl(v(count), {', '.join(points)})", "Rlevel level rf_envelope 1k",
            "Clevel rf_envelope 0 0.4p"]


def stop_time(bits, f_hz, template_bits=12, template_stop=1.5e-6):
    """tstop for a pattern of this many bits, the template's own stop plus 5% more than a period a bit beyond
    its twelve. The run ends earlier through its stop count."""
    return template_stop + max(bits - template_bits, 0) * 1.05 / f_hz


def bit_count(position):
    """The count during which the pattern's bit at this position (from 0) is sent, as pattern_line sets it."""
    return position + 1


def decided_count(pattern=rxmeasure.PATTERN):
    """A stop count for a run that is over once the pattern's last bit is decided. The count passes it about
    39.5 ns after the clock edge that decides that bit, later than the data is read (30 ns)."""
    return bit_count(len(pattern) - 1) + 0.6


def ripple_supply(vdd, targets, start=RIPPLE_START):
    """Supply lines: VDD until start, then a 100 mV p-p, 24 MHz square with 1 ns edges centred on VDD, whose
    phase the ring re-aligns in the run so that an edge of the asked direction sits on the start-up crossing
    of each target, given as (pattern position, rising) in the order of the pattern.

    Times are held in nodes as 1 V per ns. A tracker follows its value (tau 10 ps) while its condition
    holds and keeps it afterwards, and a latch is set once and stays set.
    """
    if not targets:
        raise SimulationError("the ripple needs at least one target bit")
    positions = [position for position, _ in targets]
    if positions != sorted(set(positions)) or positions[0] < 1:
        raise SimulationError(f"target bits must rise in order and follow the first bit, not {positions}")
    half = RIPPLE_PERIOD / 2 * 1e9
    first = start * 1e9 + RIPPLE_EDGE / 2 * 1e9
    middle = vdd / 2
    lines = [
        f".func rsq(t, b, s) {{s*(1-2*(floor((t-b)/{half:.10g}+0.5)-2*floor(floor((t-b)/{half:.10g}+0.5)/2)))"
        f"*max(-1, min(1, 2*(t-b-floor((t-b)/{half:.10g}+0.5)*{half:.10g})))}}",
        "Vsup sup ripple {vdd}",
        f"Bripple ripple 0 V={RIPPLE_PP / 2:g}*v(wave{len(targets)})",
        "",
        "* RIPPLE TIMING",
        "* tapa_ns and tail_ns keep the last rise of tapa through VDD/2 and of the tail gate through",
        f"* {TAIL_MIDDLE:g} V, and lag_ns the time between them in the last on-phase.",
    ]
    lines += tracker("tapa_ns", "time*1e9", f"v(xrx.tapa) < {middle:g}")
    lines += tracker("tail_ns", "time*1e9", f"v(xrx.tail) < {TAIL_MIDDLE:g}")
    lines += tracker("lag_ns", "v(tail_ns)-v(tapa_ns)", f"v(xrx.tail) > {TAIL_MIDDLE + 0.1:g} && v(xrx.tapa) > {middle:g}")
    lines += ["", "* FREE-RUNNING WAVE FROM THE START, FIRST EDGE RISING FROM VDD",
              f"Bwave0 wave0 0 V=time*1e9 < {first - 0.5:.6g} ? 0 : (time*1e9 < {first + 0.5:.6g} ? time*1e9-{first - 0.5:.6g}"
              f" : rsq(time*1e9, {first:.6g}, 1))"]
    base, sign = f"{first:.6g}", 1
    for number, (position, rising) in enumerate(targets, start=1):
        count = bit_count(position)
        polarity = 1 if rising else -1
        # The start-up is predicted RIPPLE_LEAD after the count steps to the bit. The last edge into the
        # target's starting level centred at least RIPPLE_GAP before that is kept, and the edges after it
        # are dropped until the target edge.
        parity = 0 if sign == -polarity else 1
        limit = f"v(arm{number}_ns)+{RIPPLE_LEAD - RIPPLE_GAP:g}-{base}-{parity}*{half:.10g}"
        hold = f"{base}+({parity}+2*floor(({limit})/{2 * half:.10g})+1)*{half:.10g}-0.5"
        lines += ["", f"* TARGET {number}: {'RISING' if rising else 'FALLING'} EDGE ON BIT {position}"]
        lines += tracker(f"arm{number}_ns", "time*1e9", f"v(count) < {count - 0.5:g}")
        lines += latch(f"fired{number}", f"v(count) > {count - 0.5:g} && v(xrx.tapa) > {middle:g} && v(tapa_ns) > v(arm{number}_ns)")
        lines += tracker(f"edge{number}_ns", "v(tapa_ns)+v(lag_ns)", f"v(fired{number}) < 0.5")
        lines.append(f"Bwave{number} wave{number} 0 V=v(fired{number}) > 0.5 ? rsq(time*1e9, v(edge{number}_ns), {polarity})"
                     f" : (time*1e9 > {hold} ? {-polarity} : v(wave{number - 1}))")
        base, sign = f"v(edge{number}_ns)", polarity
    return lines


def tracker(node, value, condition):
    return [f"B{node} 0 {node} I=0.1*({condition} ? {value}-v({node}) : 0)",
            f"C{node} {node} 0 1p",
            f"R{node} {node} 0 1e12"]


def latch(node, condition):
    return [f"B{node} 0 {node} I=0.1*({condition} ? 1-v({node}) : 0)",
            f"C{node} {node} 0 1p",
            f"R{node} {node} 0 1e12"]


def simulate(text, folder, name):
    """Run ngspice in batch on the deck; returns the waveform file and the CPU seconds."""
    data = os.path.join(folder, "rx.dat")
    if os.path.isfile(data):
        os.remove(data)
    _, cpu = spice.run(text, folder, name, nodesets=True)
    if not os.path.isfile(data):
        raise SimulationError(f"ngspice wrote no waveform for {name}")
    target = os.path.join(folder, f"{name}.dat")
    os.replace(data, target)
    return target, cpu


def ripple_edges(table, vdd, targets=()):
    """Centres and directions of the supply's full edges, each checked to be a 1 ns, 100 mV linear step centred
    on VDD. Every gap between edges must be half the ripple period, except the gap before an edge that sits
    within 50 ps of one of the target times, where the phase was re-aligned."""
    time, supply = table["time"], table["v(sup)"]
    rising = rxmeasure.crossings(time, supply, vdd, True)
    falling = rxmeasure.crossings(time, supply, vdd, False)
    centres = numpy.concatenate([rising, falling])
    order = numpy.argsort(centres)
    centres = centres[order]
    directions = numpy.concatenate([numpy.ones(len(rising), bool), numpy.zeros(len(falling), bool)])[order]
    if len(centres) < 2:
        raise rxmeasure.MeasurementError("the supply shows no square wave")
    step = RIPPLE_PP / 2
    for centre, up in zip(centres, directions):
        sign = 1 if up else -1
        for offset, level in ((-0.6e-9, -step), (-0.25e-9, -step / 2), (0.25e-9, step / 2), (0.6e-9, step)):
            if abs(rxmeasure.sample(time, supply, centre + offset) - vdd - sign * level) > 2e-3:
                raise rxmeasure.MeasurementError(f"the supply edge at {centre * 1e9:.3f} ns is not a 1 ns, "
                                                 f"{RIPPLE_PP * 1e3:g} mV step centred on VDD")
    if numpy.any(directions[1:] == directions[:-1]):
        raise rxmeasure.MeasurementError("two supply edges in a row go the same way")
    half = RIPPLE_PERIOD / 2
    for earlier, later in zip(centres, centres[1:]):
        realigned = any(abs(later - target) < 50e-12 for target in targets)
        if not realigned and abs(later - earlier - half) > 20e-12:
            raise rxmeasure.MeasurementError(f"the supply edges at {earlier * 1e9:.3f} and {later * 1e9:.3f} ns "
                                             "are not half a ripple period apart")
    return centres, directions


def tail_crossings(table, rising=True):
    """Times at which the tail gate passes the middle of its swing, rising or falling."""
    wave = table["v(xrx.tail)"]
    settled = table["time"] > 100e-9
    middle = (wave[settled].min() + wave[settled].max()) / 2
    return rxmeasure.crossings(table["time"], wave, middle, rising)


def startup_crossings(path):
    """Times at which the tail gate rises through the middle of its swing."""
    return tail_crossings(rxmeasure.read_table(path, ["v(xrx.tail)"]))
