"""Optical levels of the segmented push-pull MZM from simulated segment voltages."""

import argparse
import itertools
import json
import math
import pathlib
import re
import sys

import numpy as np

from bedpam.prbs import BIT_NAMES

VPIL = 1.5  # V cm
LENGTHS_UM = (988.0, 512.0)
PHASES_PER_UNIT = 64
SEARCH_UNITS = 4
VIEW_NAMES = {"sch": "schematic", "pex": "extracted core"}

# the run names that make tran gives: process, temperature (m for minus), view
RUN_NAME = re.compile(r"(?P<process>tt|ss|ff|sf|fs)_(?P<temp>m?[0-9]+(\.[0-9]+)?)(_(?P<view>sch|pex))?")


class WaveformError(Exception):
    """A raw file or stimulus description that cannot be used."""


def segment_names(width=2):
    """Segments of arm A then arm B, most significant bit first in each arm."""
    return tuple(f"seg_{arm}_{bit}" for arm in "ab" for bit in BIT_NAMES[width])


SEGMENTS = segment_names(2)


# raw files

def require_raw(path):
    """A missing raw file is reported before its description, which is named after it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    return path


def read_raw(path, names):
    """Time and the named traces of a transient raw file, as float arrays."""
    path = require_raw(path)
    try:
        from spicelib import RawRead
        raw = RawRead(str(path), verbose=False)
        time = np.abs(np.asarray(raw.get_trace("time").get_wave(0), dtype=float))
        available = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:  # spicelib raises many kinds on a damaged file
        raise WaveformError(f"{path}: not a readable ngspice raw file ({error})") from error
    traces = {}
    for name in names:
        key = _trace_key(name, available)
        if key is None:
            raise WaveformError(f"{path}: no trace {name}; it has {sorted(available.values())}")
        traces[name] = np.asarray(raw.get_trace(key).get_wave(0), dtype=float)
        if len(traces[name]) != len(time):
            raise WaveformError(f"{path}: trace {name} is truncated")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time axis is empty or not increasing")
    for name, values in traces.items():
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{path}: trace {name} holds non-numbers")
    return time, traces


def _trace_key(name, available):
    name = name.lower()
    candidates = [name, f"v({name})"]
    if name.startswith("i(") and name.endswith(")"):
        candidates.append(name[2:-1] + "#branch")
    for candidate in candidates:
        if candidate in available:
            return available[candidate]
    return None


def read_description(path):
    path = pathlib.Path(path)
    try:
        description = json.loads(path.read_text())
        for key in ("unit", "start", "preamble", "symbols"):
            description[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WaveformError(f"{path}: not a stimulus description ({error})") from error
    width = symbol_bits(description)
    if width not in BIT_NAMES:
        raise WaveformError(f"{path}: {width!r} bits a symbol is neither PAM-4 nor PAM-8")
    top = (1 << width) - 1
    symbols = description["symbols"]
    if not isinstance(symbols, list) or any(type(symbol) is not int or not 0 <= symbol <= top
                                            for symbol in symbols):
        raise WaveformError(f"{path}: {width}-bit symbols must be a list of whole numbers from 0 to {top}")
    return description


def symbol_bits(description):
    """Bits a symbol, two for a description without the key (those written before PAM-8)."""
    return description.get("bits", 2)


def run_conditions(raw, description):
    """Corner and view of a run, from its description or else from its file name; None if neither tells."""
    if isinstance(description.get("run"), dict):
        return dict(description["run"])
    match = RUN_NAME.fullmatch(pathlib.Path(raw).stem)
    if match is None:
        return None
    conditions = {"process": match["process"], "temp": float(match["temp"].replace("m", "-"))}
    if match["view"]:
        conditions["view"] = match["view"]
    return conditions


def run_label(conditions, view=True):
    """Process, supplies, temperature, spreads other than nominal and, unless told, view, in words."""
    parts = [conditions.get("process", "process not recorded")]
    if "vdd" in conditions:
        parts.append(f"vdd {conditions['vdd']:g} V")
        parts.append(f"vdrv {conditions.get('vdrv', conditions['vdd']):g} V")
    else:
        parts.append("supplies not recorded")
    if "temp" in conditions:
        parts.append(f"{conditions['temp']:g} C")
    for spread in ("res", "cap"):
        if conditions.get(spread, "nom") != "nom":
            parts.append(f"{spread} {conditions[spread]}")
    if view:
        parts.append(view_name(conditions))
    return ", ".join(parts)


def view_name(conditions):
    return VIEW_NAMES.get(conditions.get("view"), "view not recorded")


def check_lengths(description, lengths_um):
    width = symbol_bits(description)
    if len(lengths_um) != width:
        raise WaveformError(f"the stimulus carries {width} bits a symbol but {len(lengths_um)} segment "
                            f"lengths were given (--lengths takes one a bit, MSB first)")


# optics

def phase_scale(length_um):
    """Phase per volt of arm difference for one segment, in rad/V."""
    return math.pi * length_um * 1e-4 / VPIL


def intensity(segments, lengths_um=LENGTHS_UM):
    """Quadrature-biased intensity of the push-pull MZM, 0 to 1, lengths most significant first."""
    dphi = 0.0
    for bit, length in zip(BIT_NAMES[len(lengths_um)], lengths_um):
        dphi = dphi + phase_scale(length) * (segments[f"seg_a_{bit}"] - segments[f"seg_b_{bit}"])
    return 0.5 * (1.0 + np.sin(dphi))


def equal_spacing_lengths(total_um=1500.0, vdrv=1.8):
    """MSB and LSB lengths that space the four levels equally under the sine."""
    low, high = 0.5 * total_um, total_um
    for _ in range(80):
        msb = 0.5 * (low + high)
        theta_m = phase_scale(msb) * vdrv
        theta_l = phase_scale(total_um - msb) * vdrv
        if math.sin(theta_m + theta_l) - 3 * math.sin(theta_m - theta_l) > 0:
            low = msb
        else:
            high = msb
    return msb, total_um - msb


def rlm(levels):
    """Ratio of level mismatch (IEEE Std 802.3, clause 120D.3.1.2).

    Outer levels that coincide leave no eye to compare against, and read as 0
    rather than as an error, so that a collapsed eye fails its row.
    """
    v0, v1, v2, v3 = levels
    mid = 0.5 * (v0 + v3)
    if abs(v3 - v0) < 1e-9:
        return 0.0
    es1 = (v1 - mid) / (v0 - mid)
    es2 = (v2 - mid) / (v3 - mid)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def step_ratio(levels):
    """Smallest step between adjacent levels over the mean step.

    Levels that do not rise from first to last read as 0, so that a collapsed
    or inverted eye fails its row rather than scoring on the size of its steps.
    """
    levels = np.asarray(levels, dtype=float)
    mean_step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if mean_step < 1e-9:
        return 0.0
    return float(np.diff(levels).min() / mean_step)


# sampling

def sample(time, values, instants):
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise WaveformError("the run is shorter than the symbols it should hold")
    return np.interp(instants, time, values)


def counted(description):
    """Indices and nominal centres of the symbols that count (the preamble does not)."""
    unit, start = description["unit"], description["start"]
    indices = np.arange(description["preamble"], len(description["symbols"]))
    return indices, start + (indices + 0.5) * unit


def eye_centre(time, light, description):
    """Delay from the nominal symbol centre to the middle of the widest-open phases.

    Samples are grouped by the symbol that was sent, so a stream decoded in the
    wrong order shows as a closed eye rather than being relabelled. The opening
    of a phase is the smallest of its eyes. Phases within 5% of the best
    opening count as open, and the middle of that run is taken.
    """
    unit = description["unit"]
    indices, centres = counted(description)
    sent = np.asarray(description["symbols"])[indices]
    groups = [sent == level for level in range(1 << symbol_bits(description))]
    missing = [level for level, group in enumerate(groups) if not group.any()]
    if missing:
        raise WaveformError(f"the pattern never sends symbol {missing[0]}")
    delays, openings = [], []
    for step in range(SEARCH_UNITS * PHASES_PER_UNIT):
        delay = step * unit / PHASES_PER_UNIT
        if centres[-1] + delay > time[-1]:
            break
        values = np.interp(centres + delay, time, light)
        openings.append(min(values[upper].min() - values[lower].max()
                            for lower, upper in zip(groups, groups[1:])))
        delays.append(delay)
    if not delays:
        raise WaveformError("the run ends before the last symbol centre")
    openings = np.asarray(openings)
    best = int(np.argmax(openings))
    if openings[best] <= 0:
        return delays[best], float(openings[best])
    first = last = best
    while first > 0 and openings[first - 1] >= 0.95 * openings[best]:
        first -= 1
    while last < len(openings) - 1 and openings[last + 1] >= 0.95 * openings[best]:
        last += 1
    middle = (first + last) // 2
    return delays[middle], float(openings[middle])


def levels_at(values, sent, count=4):
    means = []
    for level in range(count):
        chosen = values[sent == level]
        if chosen.size == 0:
            raise WaveformError(f"the pattern never sends symbol {level}")
        means.append(float(chosen.mean()))
    return means


def symbol_errors(values, sent, means):
    """Samples on the wrong side of the thresholds midway between adjacent level means."""
    top = len(means) - 1
    thresholds = [0.5 * (means[level] + means[level + 1]) for level in range(top)]
    errors = 0
    for value, level in zip(values, sent):
        low_ok = level == 0 or value > thresholds[level - 1]
        high_ok = level == top or value < thresholds[level]
        errors += not (low_ok and high_ok)
    return errors


def crossings(time, values, level):
    """Times at which values cross level, with direction +1 (rising) or -1."""
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = values[change], values[change + 1]
    instants = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return instants, np.where(above[change + 1], 1, -1)


def edge_times(time, values, low, high, after):
    """20-80% style rise and fall times of every full-swing edge after a time."""
    rises, falls = [], []
    low_t, low_d = crossings(time, values, low)
    high_t, high_d = crossings(time, values, high)
    events = sorted([(t, "low", d) for t, d in zip(low_t, low_d)]
                    + [(t, "high", d) for t, d in zip(high_t, high_d)])
    for (t_first, name_first, d_first), (t_second, name_second, d_second) in zip(events, events[1:]):
        if t_first < after or d_first != d_second or name_first == name_second:
            continue
        if d_first > 0 and name_first == "low":
            rises.append(t_second - t_first)
        elif d_first < 0 and name_first == "high":
            falls.append(t_second - t_first)
    return rises, falls


def lane_bits(symbols, width=2):
    """The bit each segment carries: arm B is the complement of arm A."""
    symbols = np.asarray(symbols)
    lanes = {}
    for arm, flip in (("a", 0), ("b", 1)):
        for shift, bit in zip(range(width - 1, -1, -1), BIT_NAMES[width]):
            lanes[f"seg_{arm}_{bit}"] = flip ^ ((symbols >> shift) & 1)
    return lanes


def matched_edges(time, values, bits, description, threshold):
    """Crossing instant of each bit change, in order, keyed by the symbol index it starts.

    Edges are paired with bit changes by order, so the chain may be longer than a
    unit interval. A count that does not agree means a missing or extra edge.
    """
    start = description["start"]
    changes = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    instants, directions = crossings(time, values, threshold)
    keep = instants > start
    instants, directions = instants[keep], directions[keep]
    if len(instants) != len(changes):
        raise WaveformError(f"{len(changes)} bit changes but {len(instants)} crossings")
    expected = np.where(bits[changes] == 1, 1, -1)
    if np.any(directions != expected):
        raise WaveformError("an edge goes the wrong way")
    return dict(zip(changes.tolist(), instants))


def preshoot(time, values, rail, edges, bits, window):
    """Largest move of a segment past the rail it is leaving, in the window before each of its edges.

    The final inverter's gate-drain capacitance couples its input edge to the
    segment before the inverter conducts, so a rising segment first dips below
    ground and a falling one first rises above vdrv.
    """
    worst = 0.0
    for index, instant in edges.items():
        span = (time >= instant - window) & (time <= instant)
        if not np.any(span):
            continue
        if bits[index] == 1:
            excursion = -values[span]
        else:
            excursion = values[span] - rail[span]
        worst = max(worst, float(excursion.max()))
    return worst


# the figures of a PRBS run

def analyse(time, traces, description, lengths_um=LENGTHS_UM):
    check_lengths(description, lengths_um)
    width = len(lengths_um)
    names = segment_names(width)
    unit = description["unit"]
    vdrv_dc = float(np.median(traces["vdrv_dc"]))
    segments = {name: traces[name] for name in names}
    light = intensity(segments, lengths_um)
    delay, opening = eye_centre(time, light, description)
    indices, centres = counted(description)
    sent = np.asarray(description["symbols"])[indices]
    instants = centres + delay
    values = sample(time, light, instants)
    means = levels_at(values, sent, 1 << width)
    figures = {"levels": means}
    if width == 2:
        figures["rlm"] = rlm(means)
    figures.update({
        "step_ratio": step_ratio(means),
        "symbol_errors": symbol_errors(values, sent, means),
        "eye_opening": opening,
        "eye_delay_ps": delay * 1e12,
    })

    # swing against the rail the symbol asks for
    rail = sample(time, traces["vdrv"], instants)
    wanted = lane_bits(sent, width)
    worst = 0.0
    for name in names:
        error = np.abs(sample(time, segments[name], instants) - wanted[name] * rail) / rail
        worst = max(worst, float(error.max()))
    figures["swing_pct"] = 100.0 * (1.0 - worst)

    # edges at the bumps; a segment with no full-swing edge has no edge time
    after = description["start"] + description["preamble"] * unit
    figures["rise_ps"], figures["fall_ps"] = [], []
    for name in names:
        rises, falls = edge_times(time, segments[name], 0.2 * vdrv_dc, 0.8 * vdrv_dc, after)
        figures["rise_ps"].append(max(rises) * 1e12 if rises else math.nan)
        figures["fall_ps"].append(max(falls) * 1e12 if falls else math.nan)

    # skew and edge jitter at half the DC rail, against the nominal boundaries
    bits = lane_bits(description["symbols"], width)
    delays = {}
    shoots = []
    for name in names:
        try:
            edges = matched_edges(time, segments[name], bits[name], description, 0.5 * vdrv_dc)
        except WaveformError as error:
            print(f"optics: {name}: {error}, so no skew, jitter or pre-shoot", file=sys.stderr)
            delays = None
            shoots = [math.nan] * len(names)
            break
        delays[name] = np.array([instant - (description["start"] + index * unit)
                                 for index, instant in edges.items() if index >= description["preamble"]])
        counted_edges = {index: instant for index, instant in edges.items() if index >= description["preamble"]}
        shoots.append(1e3 * preshoot(time, segments[name], traces["vdrv"], counted_edges,
                                     bits[name], 0.5 * unit))
    if delays:
        figures["skew_ps"] = 1e12 * max(
            abs(delays[f"seg_{arm}_{first}"].mean() - delays[f"seg_{arm}_{second}"].mean())
            for arm in "ab" for first, second in itertools.combinations(BIT_NAMES[width], 2))
        figures["jitter_pp_ps"] = [1e12 * float(np.ptp(delays[name])) for name in names]
    else:
        figures["skew_ps"] = math.nan
        figures["jitter_pp_ps"] = [math.nan] * len(names)
    figures["preshoot_mv"] = shoots

    # pins and power, where the run saved them
    if "msb_p" in traces:
        pins = counted(description)[1]
        opening_mv = []
        for bit in BIT_NAMES[width]:
            difference = sample(time, traces[f"{bit}_p"] - traces[f"{bit}_n"], pins)
            high = wanted[f"seg_a_{bit}"] == 1
            opening_mv.append(1e3 * (difference[high].min() - difference[~high].max()))
        figures["vin_mv"] = min(opening_mv)
    if "i(vvdd)" in traces:
        window = (time >= after) & (time <= description["start"] + len(description["symbols"]) * unit)
        power = -(traces["vdd_src"] * traces["i(vvdd)"] + traces["vdrv_src"] * traces["i(vvdrv)"])
        span = time[window]
        figures["power_mw"] = 1e3 * np.trapezoid(power[window], span) / (span[-1] - span[0])
    return figures


def traces_for(power=True, width=2):
    names = list(segment_names(width)) + ["vdrv", "vdrv_dc"]
    if power:
        names += [f"{bit}_{side}" for bit in BIT_NAMES[width] for side in "pn"]
        names += ["vdd_src", "vdrv_src", "i(vvdd)", "i(vvdrv)"]
    return names


def report(figures, out=None):
    """Print figures as name = value, one value a line; lists repeat the name."""
    out = out or sys.stdout
    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            if isinstance(item, (int, np.integer)):
                print(f"{name} = {int(item)}", file=out)
            else:
                print(f"{name} = {float(item):.6g}", file=out)


def _number(value, digits):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "none"
    return f"{value:.{digits}f}"


def _columns(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def table(raw, figures, description, lengths_um=LENGTHS_UM):
    """The figures of a run as labelled lines with their units, for reading rather than for signoff."""
    width = len(lengths_um)
    names = segment_names(width)
    conditions = run_conditions(raw, description)
    unknown = "not recorded in the description or the file name"
    lengths = ", ".join(f"{bit.upper()} {length:g} um" for bit, length in zip(BIT_NAMES[width], lengths_um))

    # label and value sections share one column, tables have their own
    sections = [
        [("run", str(raw)),
         ("corner", run_label(conditions, view=False) if conditions else unknown),
         ("view", view_name(conditions) if conditions else unknown),
         ("segment lengths", lengths)],
        [["symbol", "level (intensity, 0 to 1)"]]
        + [[str(symbol), _number(level, 4)] for symbol, level in enumerate(figures["levels"])],
        ([("RLM, ratio of level mismatch", _number(figures["rlm"], 4))] if "rlm" in figures else [])
        + [("step ratio, smallest over mean step", _number(figures["step_ratio"], 4)),
           ("symbol errors", str(int(figures["symbol_errors"]))),
           ("eye opening (intensity)", _number(figures["eye_opening"], 4)),
           ("eye centre after the nominal centre (ps)", _number(figures["eye_delay_ps"], 1)),
           ("segment swing (% of vdrv)", _number(figures["swing_pct"], 2))],
        [["segment", "rise 20-80% (ps)", "fall 20-80% (ps)"]]
        + [[name, _number(rise, 1), _number(fall, 1)]
           for name, rise, fall in zip(names, figures["rise_ps"], figures["fall_ps"])],
        [("skew between the bits of an arm (ps)", _number(figures["skew_ps"], 1))],
        [["segment", "edge jitter p-p (ps)", "pre-shoot past its rail (mV)"]]
        + [[name, _number(jitter, 1), _number(shoot, 1)]
           for name, jitter, shoot in zip(names, figures["jitter_pp_ps"], figures["preshoot_mv"])],
        ([("smallest pin amplitude, differential (mV)", _number(figures["vin_mv"], 1))]
         if "vin_mv" in figures else [])
        + ([("power from vdd and vdrv (mW)", _number(figures["power_mw"], 2))] if "power_mw" in figures else []),
    ]
    label_width = max(len(label) for section in sections for label, *_ in section if isinstance(section[0], tuple))
    blocks = []
    for section in sections:
        if not section:
            continue
        if isinstance(section[0], tuple):
            blocks.append([f"{label.ljust(label_width)}  {value}" for label, value in section])
        else:
            blocks.append(_columns(section))
    return "\n\n".join("\n".join(block) for block in blocks) + "\n"


def parse_lengths(text):
    try:
        values = tuple(float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"lengths are two or three numbers in um, not {text!r}")
    if len(values) not in BIT_NAMES or min(values) <= 0:
        raise argparse.ArgumentTypeError(f"lengths are two or three positive numbers in um, not {text!r}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="ngspice raw file of a PRBS run")
    parser.add_argument("--stim", help="stimulus description (default: the raw file's name with .json)")
    parser.add_argument("--lengths", type=parse_lengths, default=LENGTHS_UM,
                        help="segment lengths in um, MSB first: MSB,LSB or MSB,MID,LSB (default 988,512)")
    shown = parser.add_mutually_exclusive_group()
    shown.add_argument("--only", help="comma-separated figures to print")
    shown.add_argument("--table", action="store_true",
                       help="a labelled table with units, in place of the name = value lines that signoff reads")
    parser.add_argument("--no-power", action="store_true", help="the run saved no pins or supplies")
    args = parser.parse_args(argv)
    stim = args.stim or str(pathlib.Path(args.raw).with_suffix(".json"))
    try:
        require_raw(args.raw)
        description = read_description(stim)
        check_lengths(description, args.lengths)
        time, traces = read_raw(args.raw, traces_for(not args.no_power, len(args.lengths)))
        figures = analyse(time, traces, description, args.lengths)
    except WaveformError as error:
        print(f"optics: {error}", file=sys.stderr)
        return 1
    if args.only:
        wanted = args.only.split(",")
        missing = [name for name in wanted if name not in figures]
        if missing:
            print(f"optics: no figure {', '.join(missing)}", file=sys.stderr)
            return 1
        figures = {name: figures[name] for name in wanted}
    if args.table:
        sys.stdout.write(table(args.raw, figures, description, args.lengths))
    else:
        report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
