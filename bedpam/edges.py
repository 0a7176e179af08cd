"""Edge timing of the segments, and the supply current of the idle and power-down states."""

import argparse
import sys

import numpy as np

from bedpam.optics import (SEGMENTS, WaveformError, crossings, edge_times, lane_bits, matched_edges,
                           read_description, read_raw, report, segment_names, symbol_bits)

SETTLE_SYMBOLS = 2


def require_pam4(description, figure):
    width = symbol_bits(description)
    if width != 2:
        raise WaveformError(f"the {figure} is taken on PAM-4 runs only, "
                            f"and this stimulus has {width} bits a symbol")


def skew(time, traces, description):
    """Largest MSB-minus-LSB mean delay over arms and symbol changes in which both bits switch.

    Like edges (0 to 3, 3 to 0) and opposite edges (1 to 2, 2 to 1) are kept
    apart, so a rise-versus-fall delay difference shows too.
    """
    return max(skew_by_arm(time, traces, description).values())


def skew_by_arm(time, traces, description):
    """The skew of each arm, as {"a": ps, "b": ps}: its largest MSB-minus-LSB mean delay over
    the symbol changes in which both bits switch."""
    require_pam4(description, "skew")
    symbols = np.asarray(description["symbols"])
    bits = lane_bits(description["symbols"])
    threshold = 0.5 * float(np.median(traces["vdrv_dc"]))
    edges = {name: matched_edges(time, traces[name], bits[name], description, threshold)
             for name in SEGMENTS}
    worst = {}
    for arm in ("a", "b"):
        msb, lsb = edges[f"seg_{arm}_msb"], edges[f"seg_{arm}_lsb"]
        groups = {}
        for index in sorted(set(msb) & set(lsb)):
            if index < SETTLE_SYMBOLS:
                continue
            change = (int(symbols[index - 1]), int(symbols[index]))
            groups.setdefault(change, []).append(msb[index] - lsb[index])
        if not groups:
            raise WaveformError("no symbol change switches both bits")
        worst[arm] = 1e12 * max(abs(float(np.mean(differences))) for differences in groups.values())
    return worst


def duty_cycle(time, traces, description):
    """Largest rise-minus-fall delay of a segment, signed, from the edges of the skew pattern.

    Each delay is taken from the nominal symbol boundary to the crossing at half
    the DC rail, after the first symbols.
    """
    require_pam4(description, "rise-minus-fall delay")
    bits = lane_bits(description["symbols"])
    threshold = 0.5 * float(np.median(traces["vdrv_dc"]))
    start, unit = description["start"], description["unit"]
    largest = None
    for name in SEGMENTS:
        edges = matched_edges(time, traces[name], bits[name], description, threshold)
        delays = {1: [], 0: []}
        for index, instant in edges.items():
            if index >= SETTLE_SYMBOLS:
                delays[int(bits[name][index])].append(instant - (start + index * unit))
        if not delays[1] or not delays[0]:
            raise WaveformError(f"{name} has no {'rising' if not delays[1] else 'falling'} edge to compare")
        value = float(np.mean(delays[1]) - np.mean(delays[0]))
        if largest is None or abs(value) > abs(largest):
            largest = value
    return largest * 1e12


def displacement(time_on, traces_on, time_off, traces_off, description):
    """Peak-to-peak of the edge-by-edge time difference with and without ripple.

    Taken at half the DC rail, per segment and edge direction, the worst kept.
    """
    require_pam4(description, "ripple displacement")
    bits = lane_bits(description["symbols"])
    worst = None
    for name in SEGMENTS:
        threshold_on = 0.5 * float(np.median(traces_on["vdrv_dc"]))
        threshold_off = 0.5 * float(np.median(traces_off["vdrv_dc"]))
        on = matched_edges(time_on, traces_on[name], bits[name], description, threshold_on)
        off = matched_edges(time_off, traces_off[name], bits[name], description, threshold_off)
        for direction in (1, 0):
            shifts = [on[index] - off[index] for index in on
                      if index >= SETTLE_SYMBOLS and bits[name][index] == direction]
            if len(shifts) < 2:
                raise WaveformError(f"{name} has too few edges to compare")
            value = float(np.ptp(shifts))
            worst = value if worst is None else max(worst, value)
    return worst * 1e12


def slowest_edge(time, traces, description):
    """Slowest 20-80% rise or fall over the four segments, thresholds from the DC rail.

    Every segment must switch at full swing after the first symbols, and a
    segment with no such edge in either direction fails.
    """
    require_pam4(description, "slowest edge")
    rail = float(np.median(traces["vdrv_dc"]))
    after = description["start"] + SETTLE_SYMBOLS * description["unit"]
    worst = None
    for name in SEGMENTS:
        rises, falls = edge_times(time, traces[name], 0.2 * rail, 0.8 * rail, after)
        if not rises or not falls:
            raise WaveformError(f"{name} has no full-swing {'rise' if not rises else 'fall'}")
        value = max(max(rises), max(falls))
        worst = value if worst is None else max(worst, value)
    return worst * 1e12


RIPPLE_PERIOD = 8e-9


def idle_state(time, traces, settle=8e-9, width=2):
    """Supply power and the segments' distance from their nearest rail with no data at the pins.

    Both are taken over the whole ripple periods after settle. The distance is
    the largest of any segment, in percent of the rail at that instant.
    """
    periods = int((time[-1] - settle) // RIPPLE_PERIOD)
    if periods < 1:
        raise WaveformError("the idle run is shorter than one ripple period after settling")
    window = (time >= time[-1] - periods * RIPPLE_PERIOD)
    span = time[window]
    power = -(traces["vdd_src"] * traces["i(vvdd)"] + traces["vdrv_src"] * traces["i(vvdrv)"])
    mean_power = np.trapezoid(power[window], span) / (span[-1] - span[0])
    rail = traces["vdrv"][window]
    if np.any(rail <= 0):
        raise WaveformError("vdrv is not up in the idle run")
    distance = max(float(np.max(np.minimum(np.abs(traces[name][window]),
                                           np.abs(rail - traces[name][window])) / rail))
                   for name in segment_names(width))
    return mean_power * 1e3, distance * 100


def rail_off(runs, settle=10e-9):
    """Largest supply current of the runs, each a rail at 0 V, averaged after settle.

    The magnitudes of both sources are added, so a current fed from the live rail
    back into the dead one counts as well as one to ground.
    """
    worst = None
    for time, traces in runs:
        window = time >= settle
        if window.sum() < 2 or time[-1] - settle <= 0:
            raise WaveformError("the rail-off run ends before it settles")
        span = time[window]
        current = sum(abs(np.trapezoid(traces[name][window], span) / (span[-1] - span[0]))
                      for name in ("i(vvdd)", "i(vvdrv)"))
        worst = current if worst is None else max(worst, current)
    return worst * 1e6


def power_down(time, traces, description, tolerance=0.05):
    """Supply current while pd is high, and the time from pd falling to full swing.

    The current is averaged over whole ripple periods (125 MHz) before pd falls.
    The chain delay is found from the last symbols, where every lane must follow
    its input, and the wake time ends at the first symbol centre from which
    every segment stays within tolerance of the rail that the symbol asks for.
    """
    width = symbol_bits(description)
    unit = description["unit"]
    falls = [t for t, d in zip(*crossings(time, traces["pd"], 0.5 * float(traces["pd"].max())))
             if d < 0]
    if not falls:
        raise WaveformError("pd never falls")
    pd_fall = falls[0]
    period = RIPPLE_PERIOD
    periods = int((pd_fall - description["start"]) // period)
    if periods < 1:
        raise WaveformError("pd is high for less than one ripple period")
    window = (time >= pd_fall - 1e-9 - periods * period) & (time <= pd_fall - 1e-9)
    current = -(traces["i(vvdd)"] + traces["i(vvdrv)"])
    span = time[window]
    idle = np.trapezoid(current[window], span) / (span[-1] - span[0])

    bits = lane_bits(description["symbols"], width)
    centres = description["start"] + (np.arange(len(description["symbols"])) + 0.5) * unit
    best = None
    for step in range(4 * 32):
        delay = step * unit / 32
        instants = centres + delay
        usable = (instants > pd_fall) & (instants < time[-1])
        if usable.sum() < 20:
            break
        errors = np.zeros(usable.sum())
        rail = np.interp(instants[usable], time, traces["vdrv"])
        for name in segment_names(width):
            value = np.interp(instants[usable], time, traces[name])
            errors = np.maximum(errors, np.abs(value - bits[name][usable] * rail) / rail)
        tail_error = errors[-10:].max()
        if best is None or tail_error < best[0]:
            best = (tail_error, instants[usable], errors)
    if best is None or best[0] > tolerance:
        raise WaveformError("the lanes do not follow their inputs at full swing by the end of the run")
    _, instants, errors = best
    failing = np.nonzero(errors > tolerance)[0]
    awake = instants[0] if failing.size == 0 else instants[failing[-1] + 1]
    return idle * 1e6, (awake - pd_fall) * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("skew", help="MSB-to-LSB skew of one run")
    one.add_argument("raw")
    one.add_argument("--stim", required=True)
    two = commands.add_parser("ripple", help="edge displacement between a run with ripple and one without")
    two.add_argument("raw_on")
    two.add_argument("raw_off")
    two.add_argument("--stim", required=True)
    three = commands.add_parser("pd", help="power-down current and wake-up time")
    three.add_argument("raw")
    three.add_argument("--stim", required=True)
    four = commands.add_parser("lanes", help="slowest segment edge of a run of the core alone")
    four.add_argument("raw")
    four.add_argument("--stim", required=True)
    five = commands.add_parser("idle", help="supply power and segment levels with no data at the pins, "
                                             "worst of the runs")
    five.add_argument("raws", nargs="+")
    five.add_argument("--bits", type=int, default=2, help="bits a symbol, so the number of segments an arm")
    six = commands.add_parser("railoff", help="supply current with one rail at 0 V, worst of the runs")
    six.add_argument("raws", nargs="+")
    args = parser.parse_args(argv)
    names = list(SEGMENTS) + ["vdrv_dc"]
    try:
        if args.command == "idle":
            names = list(segment_names(args.bits)) + ["vdrv", "vdd_src", "vdrv_src", "i(vvdd)", "i(vvdrv)"]
            states = [idle_state(*read_raw(raw, names), width=args.bits) for raw in args.raws]
            report({"power_mw": max(power for power, _ in states), "rail_pct": max(rail for _, rail in states)})
            return 0
        if args.command == "railoff":
            runs = [read_raw(raw, ["i(vvdd)", "i(vvdrv)"]) for raw in args.raws]
            report({"current_ua": rail_off(runs)})
            return 0
        description = read_description(args.stim)
        if args.command == "pd":
            names = list(segment_names(symbol_bits(description))) + ["vdrv_dc"]
            time, traces = read_raw(args.raw, names + ["vdrv", "pd", "i(vvdd)", "i(vvdrv)"])
            idle, wake = power_down(time, traces, description)
            figures = {"idle_ua": idle, "wake_ns": wake}
        elif args.command == "lanes":
            time, traces = read_raw(args.raw, names)
            figures = {"edge_ps": slowest_edge(time, traces, description)}
        elif args.command == "skew":
            time, traces = read_raw(args.raw, names)
            arms = skew_by_arm(time, traces, description)
            figures = {"skew_ps": max(arms.values()), "skew_a_ps": arms["a"], "skew_b_ps": arms["b"],
                       "dcd_ps": duty_cycle(time, traces, description)}
        else:
            time_on, traces_on = read_raw(args.raw_on, names)
            time_off, traces_off = read_raw(args.raw_off, names)
            figures = {"edge_pp_ps": displacement(time_on, traces_on, time_off, traces_off, description)}
    except WaveformError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
