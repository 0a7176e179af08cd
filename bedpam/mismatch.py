"""Skew mismatch split by block: each block's own mismatch alone, against every block's together."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

# every cell that the skew bench simulates belongs to one block, or its mismatch would be
# counted in the all-on run alone
BLOCKS = {
    "cml_rx": ("cml_rx",),
    "cml2cmos": ("cml2cmos",),
    "segdrv": ("segdrv_msb", "segdrv_lsb"),
    "coupling": ("coupling_msb", "coupling_lsb"),
    "bias": ("bias",),
}
ALL_ON = "all"
ROW = "skew_each_sample"
SHUFFLE_SEED = 1
SWITCH_OFF = ".param MC_MM_SWITCH=0"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


class MismatchError(Exception):
    """Netlists that cannot be split, or runs whose values cannot be tabulated."""


# netlists

def switched_off(text):
    """A netlist with mismatch off in each of its subcircuits, the line placed after the header."""
    lines = text.splitlines()
    out = []
    index = 0
    while index < len(lines):
        out.append(lines[index])
        if SUBCKT.match(lines[index]):
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                out.append(lines[index])
            out.append(SWITCH_OFF)
        index += 1
    return "\n".join(out) + "\n"


def cell_of(path):
    match = next((SUBCKT.match(line) for line in path.read_text().splitlines() if SUBCKT.match(line)), None)
    if match is None:
        raise MismatchError(f"{path}: no .subckt line")
    return match[1]


def write_netlists(source, destination, blocks=BLOCKS):
    """For each block, copies of every netlist with mismatch off outside the block; plain copies for all on."""
    source, destination = pathlib.Path(source), pathlib.Path(destination)
    netlists = {cell_of(path): path for path in sorted(source.glob("*.spice"))}
    if not netlists:
        raise MismatchError(f"{source}: no netlists (make netlist)")
    for block, cells in blocks.items():
        missing = [cell for cell in cells if cell not in netlists]
        if missing:
            raise MismatchError(f"block {block}: no netlist of {', '.join(missing)} in {source}")
    for block, cells in list(blocks.items()) + [(ALL_ON, tuple(netlists))]:
        folder = destination / block
        folder.mkdir(parents=True, exist_ok=True)
        for cell, path in netlists.items():
            text = path.read_text()
            (folder / path.name).write_text(text if cell in cells else switched_off(text))


# values

def read_samples(path, corner, count):
    """Skew of every sample at the corner, in sample order; a run short of a sample fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no values file, so the run did not finish")
    samples = {}
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise MismatchError(f"{path}: not a values file of signoff sim")
            for line in reader:
                if line["row"] != ROW:
                    continue
                match = re.fullmatch(r"(\S+) sample (\d+)", line["where"] or "")
                if match is None:
                    raise MismatchError(f"{path}: {line['where']!r} names no sample")
                if match[1] != corner:
                    raise MismatchError(f"{path}: sample {match[2]} ran at {match[1]}, not at {corner}")
                value = float(line["value"])
                if not math.isfinite(value):
                    raise MismatchError(f"{path}: sample {match[2]} gave {line['value']}")
                samples[int(match[2])] = value
    except (csv.Error, ValueError, TypeError) as error:
        raise MismatchError(f"{path}: unreadable ({error})") from error
    if sorted(samples) != list(range(1, count + 1)):
        raise MismatchError(f"{path}: {len(samples)} of the {count} samples at {corner} have a value, "
                            f"so the run did not finish")
    return np.array([samples[number] for number in range(1, count + 1)])


def verdict(log):
    """signoff's line on the row, or else its last line, which says why a run left no values."""
    log = pathlib.Path(log)
    if not log.is_file():
        return None
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    return next((line for line in lines if line.startswith(f"row {ROW},")), lines[-1] if lines else None)


def split(folder, corner, count, blocks=BLOCKS):
    """Sigma and variance of each block's samples, and the statistics of the all-on samples."""
    folder = pathlib.Path(folder)
    runs = {}
    for block in list(blocks) + [ALL_ON]:
        try:
            runs[block] = read_samples(folder / block / "sim" / "spec" / "values.csv", corner, count)
        except MismatchError as error:
            said = verdict(folder / block / "sim.log")
            raise MismatchError(f"{block}: {error}" + (f"; signoff: {said}" if said else "")) from error
    all_on = runs.pop(ALL_ON)
    total = float(np.var(all_on, ddof=1))
    if total <= 0:
        raise MismatchError(f"every all-on sample at {corner} gave the same skew")
    rows = []
    for block, values in runs.items():
        variance = float(np.var(values, ddof=1))
        rows.append(dict(block=block, cells=blocks[block], sigma=math.sqrt(variance), variance=variance,
                         share=variance / total))
    mean, sigma = float(np.mean(all_on)), math.sqrt(total)
    added = sum(runs.values())

    # the blocks keep their all-on draws only if their sum follows the all-on samples one by one;
    # shuffled block samples are the control, which should show no such link
    generator = np.random.default_rng(SHUFFLE_SEED)
    shuffled = sum(generator.permutation(values) for values in runs.values())
    return dict(rows=rows, mean=mean, sigma=sigma, variance=total, limit=mean + 3 * sigma,
                summed=sum(row["variance"] for row in rows), added=float(np.var(added, ddof=1)),
                correlation=correlation(added, all_on), shuffled=correlation(shuffled, all_on),
                count=count, corner=corner)


def correlation(first, second):
    if np.ptp(first) == 0 or np.ptp(second) == 0:
        raise MismatchError("a set of samples has no spread, so its correlation is undefined")
    return float(np.corrcoef(first, second)[0, 1])


# tables

def table_rows(result):
    rows = [[row["block"], ", ".join(row["cells"]), f"{row['sigma']:.2f}", f"{row['variance']:.2f}",
             f"{100 * row['share']:.1f}"] for row in result["rows"]]
    rows.append(["sum of the block variances", "", f"{math.sqrt(result['summed']):.2f}", f"{result['summed']:.2f}",
                 f"{100 * result['summed'] / result['variance']:.1f}"])
    rows.append(["blocks added sample by sample", "", f"{math.sqrt(result['added']):.2f}", f"{result['added']:.2f}",
                 f"{100 * result['added'] / result['variance']:.1f}"])
    rows.append(["all on", "every cell", f"{result['sigma']:.2f}", f"{result['variance']:.2f}", "100.0"])
    return rows


HEADER = ["Block", "Cells", "Sigma (ps)", "Variance (ps^2)", "Share of all-on variance (%)"]


def text(result):
    rows = [HEADER] + table_rows(result)
    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADER))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines += ["", f"all on: mean {result['mean']:.2f} ps, sigma {result['sigma']:.2f} ps, "
                  f"mean + 3 sigma {result['limit']:.2f} ps ({result['count']} samples at {result['corner']})",
              f"correlation of the blocks' sum with the all-on samples: {result['correlation']:.2f} "
              f"(blocks' samples shuffled: {result['shuffled']:.2f})"]
    return "\n".join(lines) + "\n"


def corner_words(config, corner):
    """Process, supplies, temperature and spreads of a corner of the configuration or its includes."""
    path = pathlib.Path(config)
    while path:
        data = tomllib.loads(path.read_text())
        for entry in data.get("corner", []):
            if entry["name"] == corner:
                vdrv = entry.get("params", {}).get("vdrv", entry["vdd"])
                words = f"{entry['process']}, vdd {entry['vdd']:g} V, vdrv {vdrv:g} V, {entry['temp']:g} C"
                spreads = [f"{key} {entry[key]}" for key in ("res", "cap") if key in entry]
                return ", ".join([words] + spreads)
        path = pathlib.Path(data["include"]) if "include" in data else None
    raise MismatchError(f"{config}: no corner {corner}")


def render(result, command, commit, conditions):
    corner, count = result["corner"], result["count"]
    title = f"Skew mismatch by block at {corner}"
    out = [f".. generated by {command} (python3 -m bedpam.mismatch) at commit {commit}; do not edit", "",
           title, "=" * len(title), "",
           f"The skew bench was run at {corner} ({conditions}) with {count} fixed-seed",
           "mismatch samples, once with the mismatch of every block on, and once for each block",
           "with the mismatch of every other cell switched off by a local",
           "``.param MC_MM_SWITCH=0`` in its netlist. Each run uses the same seeds, and the",
           "correlation given below the table tests whether a block's devices draw in its own",
           "run what they draw in the all-on run.",
           "The figures are from the schematic view (core at its SPICE level, with the wire",
           f"loads taken from the extraction of the drawn core), run by ``{command}`` at commit {commit}.",
           "skew_ps is the largest MSB-to-LSB mean delay difference of the bench.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADER] + table_rows(result):
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    out += ["",
            f"With every block on, the mean is {result['mean']:.2f} ps, sigma {result['sigma']:.2f} ps and",
            f"mean plus 3 sigma {result['limit']:.2f} ps. The block variances add up to",
            f"{result['summed']:.2f} ps^2 against {result['variance']:.2f} ps^2 with every block on. Added",
            f"sample by sample, the blocks' values have a variance of {result['added']:.2f} ps^2, which",
            "includes the covariance between blocks. skew_ps is the largest of several absolute",
            "differences, so it is not linear in the draws and the blocks' effects can covary.", "",
            f"Sample by sample, the blocks' sum has a correlation of {result['correlation']:.2f} with the",
            f"all-on samples, and {result['shuffled']:.2f} when each block's samples are shuffled first",
            f"(seed {SHUFFLE_SEED}). A block's devices keep their all-on draws in its own run only if the",
            "first figure is high and the second near zero."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("runs", help="print the name of each run: the blocks, then all on")
    netlists = commands.add_parser("netlists", help="write each block's netlist copies")
    netlists.add_argument("source", help="folder of the schematic netlists")
    netlists.add_argument("destination", help="folder to hold a folder of copies for each block")
    table = commands.add_parser("table", help="tabulate the runs")
    table.add_argument("folder", help="folder of the runs, BLOCK/sim for each block and all/sim")
    table.add_argument("--corner", required=True)
    table.add_argument("--samples", type=int, required=True)
    table.add_argument("--config", required=True, help="configuration the runs used, for the corner's conditions")
    table.add_argument("--run", required=True, help="command that made the runs, for the record")
    table.add_argument("--commit", required=True)
    table.add_argument("-o", "--output", help="rst file to write")
    args = parser.parse_args(argv)

    try:
        if args.action == "runs":
            print(" ".join(list(BLOCKS) + [ALL_ON]))
        elif args.action == "netlists":
            write_netlists(args.source, args.destination)
        else:
            result = split(args.folder, args.corner, args.samples)
            document = render(result, args.run, args.commit, corner_words(args.config, args.corner))
            sys.stdout.write(text(result))
            if args.output:
                pathlib.Path(args.output).write_text(document)
    except (MismatchError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
