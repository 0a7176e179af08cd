"""Flat extracted netlist with parallel MOS fingers merged into one device each."""

import argparse
import pathlib
import sys

GEOMETRY = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    """An extracted netlist that cannot be merged."""


def statements(text):
    """Lines of a SPICE file with + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def number(text):
    """A SPICE number, with its scale suffix (1.37348k, 2.5u, 3meg)."""
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SCALE[suffix]
    return float(lowered)


def parse_mos(line):
    """Drain, gate, source, bulk, model and parameters of a MOS subcircuit call, or None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or "fet_" not in words[5]:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in: {line}")
        key, value = word.split("=", 1)
        try:
            params[key.lower()] = number(value)
        except ValueError as error:
            raise NetlistError(f"unreadable value {word!r} in: {line}") from error
    missing = [key for key in GEOMETRY + ("l",) if key not in params]
    if missing:
        raise NetlistError(f"no {', '.join(missing)} in: {line}")
    return words[1], words[2], words[3], words[4], words[5], params


def merge(text):
    """Merged netlist text, and the device counts before and after."""
    out = []
    groups = {}
    order = []
    before = after = 0
    inside = False
    for line in statements(text):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            inside = True
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key in order:
                out.append(device_line(after, *groups[key]))
                after += 1
            groups, order, inside = {}, [], False
            out.append(line)
            continue
        device = parse_mos(line) if inside else None
        if device is None:
            out.append(line)
            continue
        before += 1
        drain, gate, source, bulk, model, params = device
        if drain == gate == source == bulk:
            continue  # a shorted dummy carries no signal
        key = (model, params["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = [drain, gate, source, bulk, model, {name: 0.0 for name in GEOMETRY + ("nf",)}, params["l"]]
            order.append(key)
        total = groups[key][5]
        swapped = drain != groups[key][0]
        total["w"] += params["w"]
        total["nf"] += params.get("nf", 1)
        total["ad"] += params["as" if swapped else "ad"]
        total["as"] += params["ad" if swapped else "as"]
        total["pd"] += params["ps" if swapped else "pd"]
        total["ps"] += params["pd" if swapped else "ps"]
    if inside:
        raise NetlistError("a .subckt has no .ends")
    if before == 0:
        raise NetlistError("no MOS device found")
    return "\n".join(out) + "\n", before, after


def device_line(index, drain, gate, source, bulk, model, total, length):
    # the finger count goes with the merged width, because the kit's models pick their bin and
    # their series resistance by the width of one finger
    return (f"Xm{index} {drain} {gate} {source} {bulk} {model} ad={total['ad']:.6g} pd={total['pd']:.6g} "
            f"as={total['as']:.6g} ps={total['ps']:.6g} w={total['w']:.6g} l={length:.6g} nf={total['nf']:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist written by signoff extract")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        path = pathlib.Path(args.netlist)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        text, before, after = merge(path.read_text())
    except NetlistError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    header = f"* {path.name} with parallel fingers merged by bedpam.merge, {before} MOS devices to {after}\n"
    pathlib.Path(args.output).write_text(header + text)
    print(f"merge: {before} MOS devices to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
