"""PRBS patterns, Gray coding to PAM-4 or PAM-8 symbols and the PWL stimulus of the data pins."""

import argparse
import json
import pathlib
import sys

import numpy as np

# data pins of each bit, most significant first
BIT_NAMES = {2: ("msb", "lsb"), 3: ("msb", "mid", "lsb")}

POLYNOMIALS = {7: (7, 6), 15: (15, 14)}

PREAMBLE = 8


def prbs(order, count, seed=None):
    """Fibonacci LFSR x^order + x^tap + 1, seeded all ones unless told."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order} polynomial here")
    top, tap = POLYNOMIALS[order]
    state = (1 << order) - 1 if seed is None else seed
    if state == 0 or state >> order:
        raise ValueError("seed must be a nonzero word of the register length")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (top - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits[index] = new
    return bits


def gray_word(symbol):
    """Reflected Gray word of a symbol index."""
    return symbol ^ (symbol >> 1)


def gray_index(word):
    """Symbol index of a reflected Gray word, the inverse of gray_word."""
    index = 0
    while word:
        index ^= word
        word >>= 1
    return index


def gray_symbols(bits, width=2):
    """Bits taken in groups of width, first bit most significant, as Gray words to symbol indices."""
    if width not in BIT_NAMES:
        raise ValueError(f"no {width}-bit symbols here")
    if len(bits) % width:
        raise ValueError(f"{len(bits)} bits do not make whole {width}-bit symbols")
    groups = np.asarray(bits, dtype=int).reshape(-1, width)
    words = groups @ (1 << np.arange(width - 1, -1, -1))
    return np.array([gray_index(int(word)) for word in words], dtype=np.int8)


def binary_bits(symbols, width=2):
    """Symbol index to its binary bits, most significant first (MSB, LSB or MSB, MID, LSB)."""
    symbols = np.asarray(symbols)
    return tuple((symbols >> shift) & 1 for shift in range(width - 1, -1, -1))


def pattern(order=7, count=None, width=2):
    """The bench's symbol stream: one PRBS period of symbols after a preamble.

    The preamble repeats the last symbols of the stream, so the circuit enters
    the counted symbols in the state the periodic pattern would leave it. With
    three bits a symbol, one period of symbols spans three periods of bits, and
    every 3-bit word but 000 appears equally often.
    """
    count = (1 << order) - 1 if count is None else count
    symbols = gray_symbols(prbs(order, width * count), width)
    return np.concatenate([symbols[-PREAMBLE:], symbols]), PREAMBLE


def ramp_points(bits, unit, start, edge_2080, low, high, jitter=None):
    """PWL corner points of one NRZ lane with straight ramps.

    The ramp takes edge_2080 / 0.6 from rail to rail, centred on each boundary.
    """
    full = edge_2080 / 0.6
    if full >= unit:
        raise ValueError("edges longer than a unit interval")
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = start + index * unit + (0.0 if jitter is None else jitter[index])
        points.append((centre - full / 2, level[bits[index - 1]]))
        points.append((centre + full / 2, level[bits[index]]))
    return points


def write_table(path, pins, end):
    """The same pin waveforms as one table of corner times, for ngspice's file source.

    ngspice looks up a PWL source from its first point at every evaluation, so a
    PRBS15 stream costs more in the lookup than in the circuit. The file source
    keeps its place, and interpolates the same straight ramps. Its table runs to
    end, because the file source does not hold its last value beyond the table.
    """
    times = np.concatenate([np.asarray(points)[:, 0] for points in pins.values()] + [[end]])
    times = np.unique(times[times <= end])
    columns = [np.interp(times, *np.asarray(points).T) for points in pins.values()]
    with open(path, "w") as handle:
        for row in zip(times, *columns):
            handle.write(f"{row[0]:.9e} " + " ".join(f"{value:.5f}" for value in row[1:]) + "\n")


def write_stimulus(path, order=7, rate=2.5e9, swing=0.33, common=1.2, edge=35e-12,
                   start=2e-9, jitter_ps=0.0, seed=1, symbols=None, reference="0", width=2, table=False):
    """Write the pin sources of every bit as a SPICE include, and a JSON description beside it.

    swing is the open-circuit differential p-p amplitude; each pin's source sits
    behind the bench's own source resistor. The sources return to the node
    reference, which a bench can hold at a common mode of its own. With table,
    the same waveforms also go to a table beside the include, in the order of
    the description's table_nodes.
    """
    if width not in BIT_NAMES:
        raise ValueError(f"no {width}-bit symbols here")
    # the file source drives its nodes against ground
    if table and reference != "0":
        raise ValueError("a file-source table holds voltages to ground, so its sources must return to 0")
    if symbols is None:
        symbols, preamble = pattern(order, width=width)
    else:
        symbols, preamble = np.asarray(symbols, dtype=np.int8), 0
        if symbols.size and (symbols.min() < 0 or symbols.max() >= 1 << width):
            raise ValueError(f"{width}-bit symbols are 0 to {(1 << width) - 1}")
    unit = 1.0 / rate
    rng = np.random.default_rng(seed)
    source = f"PRBS{order}" if preamble else "fixed pattern"
    lines = [f"* generated by bedpam.prbs: {source} PAM-{1 << width}, {rate / 1e9:g} GBd, seed {seed}"]
    pins = {}
    for name, bits in zip(BIT_NAMES[width], binary_bits(symbols, width)):
        jitter = rng.normal(0.0, jitter_ps * 1e-12, len(bits)) if jitter_ps else None
        for side, sign in (("p", 1), ("n", -1)):
            high = common + sign * swing / 4
            low = common - sign * swing / 4
            points = ramp_points(bits, unit, start, edge, low, high, jitter)
            pins[f"src_{name}_{side}"] = points
            # ten significant digits keep the corners of a PRBS15 run (13 us) apart to the femtosecond
            body = " ".join(f"{t:.9e} {v:.5f}" for t, v in points)
            lines.append(f"vsrc_{name}_{side} src_{name}_{side} {reference} pwl({body})")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    stop = start + len(symbols) * unit
    description = {
        "order": order, "rate": rate, "unit": unit, "start": start, "stop": stop,
        "preamble": preamble, "symbols": [int(s) for s in symbols],
        "swing": swing, "common": common, "edge": edge, "seed": seed, "bits": width,
    }
    if table:
        write_table(path.with_suffix(".txt"), pins, stop + 10 * unit)
        description["table_nodes"] = list(pins)
    path.with_suffix(".json").write_text(json.dumps(description, indent=1) + "\n")
    return description


def clock_symbols(count, first=0, second=3):
    return [first if index % 2 == 0 else second for index in range(count)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="SPICE include to write; the JSON goes beside it")
    parser.add_argument("--bits", type=int, choices=sorted(BIT_NAMES), default=2,
                        help="bits a symbol: 2 for PAM-4, 3 for PAM-8")
    parser.add_argument("--order", type=int, default=7)
    parser.add_argument("--rate", type=float, default=2.5e9, help="symbol rate in Bd")
    parser.add_argument("--swing", type=float, default=0.33)
    parser.add_argument("--common", type=float, default=1.2, help="common mode against the reference node")
    parser.add_argument("--reference", default="0", help="node the sources return to")
    parser.add_argument("--jitter-ps", type=float, default=0.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--symbols", help="comma-separated symbol list in place of the PRBS")
    parser.add_argument("--repeat", type=int, default=1, help="repeat the symbol list")
    parser.add_argument("--table", action="store_true", help="also write the waveforms as a file-source table")
    args = parser.parse_args(argv)
    symbols = None
    if args.symbols:
        symbols = [int(s) for s in args.symbols.split(",")] * args.repeat
        top = (1 << args.bits) - 1
        if any(s not in range(top + 1) for s in symbols):
            parser.error(f"symbols are 0 to {top}")
    description = write_stimulus(args.output, args.order, args.rate, args.swing, args.common,
                                 jitter_ps=args.jitter_ps, seed=args.seed, symbols=symbols,
                                 reference=args.reference, width=args.bits, table=args.table)
    print(f"{args.output}: {len(description['symbols'])} symbols, stop {description['stop'] * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
