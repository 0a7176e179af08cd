"""Tables of the crossing runs for doc/crossings.rst and of the corner runs for doc/results.rst,
from the values that signoff sim left."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib


class RecordError(Exception):
    """A crossing run whose results cannot be tabulated."""


# figures printed beside the rows, with no limit: the lanes' largest rise-minus-fall delay (signed)
# and the largest pre-shoot of a segment past its rail, as label: (bench, printed name, how)
EXTRAS = {"dcd_ps": ("skew", "dcd_ps", "largest"), "preshoot_mv": ("prbs", "preshoot_mv", "max")}

# the per-corner results add each arm's skew on the skew pattern and the skew that the optics
# gives on PRBS7 (the largest over the arms)
RESULT_EXTRAS = {"skew_a_ps": ("skew", "skew_a_ps", "max"), "skew_b_ps": ("skew", "skew_b_ps", "max"),
                 "optics_skew_ps": ("prbs", "skew_ps", "max"), **EXTRAS}


def load(config):
    """A configuration with its included files, the included ones first, as signoff reads it
    (include paths are relative to the project's root)."""
    try:
        data = tomllib.loads(pathlib.Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{config}: {error}") from error
    included = data.get("include", [])
    merged = {"spec": [], "corner": []}
    for path in [included] if isinstance(included, str) else included:
        part = load(path)
        merged["spec"] += part["spec"]
        merged["corner"] += part["corner"]
    merged["spec"] += data.get("spec", [])
    merged["corner"] += data.get("corner", [])
    return merged


def rows_of(config):
    """Name, figure, bound, direction, samples, corners and stretch flag of every row in a
    configuration, and its corners."""
    data = load(config)
    rows = {}
    for spec in data["spec"]:
        extra = (spec.get("corners"), spec.get("stretch", False))
        if "min" in spec:
            rows[spec["name"]] = (spec["figure"], spec["min"], "min", spec.get("samples", 0)) + extra
        elif "max" in spec:
            rows[spec["name"]] = (spec["figure"], spec["max"], "max", spec.get("samples", 0)) + extra
        else:
            raise RecordError(f"{config}: row {spec['name']} has no bound")
    corners = [corner["name"] for corner in data["corner"]]
    return rows, corners


def read_values(path):
    """Every value of a run, as {(row, where): [values]}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no values file, so the run did not finish")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values file of signoff sim")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError as error:
                raise RecordError(f"{path}: unreadable value {line['value']!r}") from error
            corner = line["where"].split(",")[0].split()[0]
            values.setdefault((line["row"], corner), []).append(value)
    return values


def printed(path, figure):
    """Values a bench's post step printed under a name, from its log."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    found = re.findall(rf"^{re.escape(figure)} = (\S+)$", path.read_text(errors="replace"), re.MULTILINE)
    try:
        return [float(value) for value in found] or None
    except ValueError as error:
        raise RecordError(f"{path}: unreadable {figure} ({error})") from error


def extra_cell(values, how):
    value = max(values, key=abs) if how == "largest" else max(values)
    return f"{value:.3g}"


def extra_at(folder, label, corner, open_items):
    """Cell text of a figure printed beside the rows, from the plain run's bench at a corner,
    listing a corner where the bench printed none."""
    bench, figure, how = RESULT_EXTRAS[label]
    found = printed(pathlib.Path(folder) / "all" / "spec" / bench / corner / "post.log", figure)
    if not found:
        open_items.append(f"{label} at {corner}: the run printed no value")
        return "no value"
    return extra_cell(found, how)


def missed(open_items):
    """Closing lines of a record: what was missed or gave no value."""
    if not open_items:
        return ["Every figure above meets its limit."]
    return ["Missed or without a value:", ""] + [f"- {item}" for item in open_items]


def worst(values, direction):
    return min(values) if direction == "min" else max(values)


def misses(value, bound, direction):
    return value < bound if direction == "min" else value > bound


def judged(name, corner, found, row, open_items):
    """Cell text of a row's worst value, listing it when it misses its bound."""
    value = worst(found, row[2])
    if misses(value, row[1], row[2]):
        open_items.append(f"{name} at {corner}: {value:.4g}")
        return f"{value:.4g} (missed)"
    return f"{value:.4g}"


def table(config, folder, run, sweep=None):
    """Cells of the record. Corners outside sweep (when given) were sampled alone, so their
    plain rows are marked as not run rather than missing."""
    rows, corners = rows_of(config)
    folder = pathlib.Path(folder)
    values = read_values(folder / "all" / "spec" / "values.csv")
    plain = [name for name, row in rows.items() if not row[3]]
    sampled = [name for name, row in rows.items() if row[3]]
    crossings = [corner for corner in corners if any((name, corner) in values for name in plain)
                 or (folder / f"samples_{corner}").is_dir()]
    if not crossings:
        raise RecordError(f"{folder}: no crossing has a value")

    header = ["Crossing"] + [f"{name} ({rows[name][2]} {rows[name][1]})" for name in plain + sampled] + list(EXTRAS)
    lines = []
    open_items = []
    for corner in crossings:
        cells = [corner]
        for name in plain:
            found = values.get((name, corner))
            if sweep is not None and corner not in sweep:
                cells.append("not run")
                continue
            if not found:
                cells.append("no value")
                open_items.append(f"{name} at {corner}: the run gave no value")
                continue
            cells.append(judged(name, corner, found, rows[name], open_items))
        for name in sampled:
            sample_folder = folder / f"samples_{corner}"
            if not sample_folder.is_dir():
                cells.append("not run")
                continue
            # a sampled row gives mean minus and plus 3 sigma, so its worst is the statistic
            try:
                found = read_values(sample_folder / "spec" / "values.csv").get((name, corner))
            except RecordError as error:
                found = None
                open_items.append(f"{name} at {corner}: {error}")
            if not found:
                cells.append("no value")
                if not open_items or not open_items[-1].startswith(f"{name} at {corner}"):
                    open_items.append(f"{name} at {corner}: the sample run gave no value")
                continue
            cells.append(judged(name, corner, found, rows[name], open_items))
        for label in EXTRAS:
            if sweep is not None and corner not in sweep:
                cells.append("not run")
            else:
                cells.append(extra_at(folder, label, corner, open_items))
        lines.append(cells)
    return header, lines, open_items, run


def simple_table(rows):
    """An rst simple table, one line a row, the first row as header."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, lines[0], rule, *lines[1:], rule]


def render(header, lines, open_items, run):
    short = [column.split(" (")[0] for column in header]
    out = [".. generated by make crossings (python3 -m bedpam.crossings)", "",
           "Crossings", "=========", "",
           "Every bench of the whole circuit was run once at each crossing of process,",
           "supply, temperature and resistor spread below, and the skew bench's 30",
           "mismatch samples at the splits and the two locked extremes.",
           f"The figures come from {run}.",
           "A crossing's name gives the process, the temperature (cold is -40 C, hot is",
           "100 C), rlow or rhigh for the resistor and capacitor spread, and vdrv_high or",
           "vdrv_low where vdd and vdrv sit at opposite ends of 1.62 to 1.98 V. Where no",
           "split is named both supplies are at 1.62 V, except ff_rhigh_hot at 1.98 V.",
           "Each cell is the worst value of its row at that crossing.", ""]
    out += simple_table([short] + lines)
    out += ["", "The columns, with the limit each row is held to:", "",
            ".. list-table::", "   :header-rows: 1", "", "   * - Column", "     - Limit"]
    for name, column in zip(short[1:], header[1:]):
        limit = column[len(name):].strip(" ()") or "none, printed beside the rows"
        out += [f"   * - {name}", f"     - {limit}"]
    out += ["", "dcd_ps is the largest rise-minus-fall delay of a segment on the skew pattern, with its",
            "sign, and preshoot_mv the largest move of a segment past its rail before an edge",
            "on PRBS7. skew_samples and skew_corners are the mean plus 3 sigma of 30 fixed-seed",
            "mismatch samples.", ""]
    out += missed(open_items)
    return "\n".join(out) + "\n"


def results(config, folder):
    """Cells of a per-corner results table: a line per row of the configuration and a column
    per corner. folder/all holds a run with no samples, folder/samples the sampled rows' run.
    A row that a corner does not bear on is blank there; a sampled row with no corners is
    sampled at the first (typical) corner, as signoff samples it."""
    rows, corners = rows_of(config)
    folder = pathlib.Path(folder)
    plain_values = read_values(folder / "all" / "spec" / "values.csv")
    sample_values = read_values(folder / "samples" / "spec" / "values.csv")
    lines = []
    open_items = []
    for name, row in rows.items():
        figure, bound, direction, samples, where, stretch = row
        if samples and not where:
            where = corners[:1]
        values = sample_values if samples else plain_values
        word = "at least" if direction == "min" else "at most"
        cells = [name, f"{word} {bound:g}" + (" (stretch)" if stretch else "")]
        for corner in corners:
            if where is not None and corner not in where:
                cells.append("")
                continue
            found = values.get((name, corner))
            if not found:
                cells.append("no value")
                open_items.append(f"{name} at {corner}: the run gave no value")
                continue
            cells.append(judged(name, corner, found, row, open_items))
        lines.append(cells)
        if samples:
            # the same figure without mismatch, from the plain run: its values where signoff kept
            # them, else what the bench printed under the figure's name
            bench, printed_name = figure.split(".", 1)
            nominal = [plain_values.get((name, corner))
                       or printed(folder / "all" / "spec" / bench / corner / "post.log", printed_name)
                       for corner in corners]
            cells = [f"{name}, no mismatch", ""]
            for corner, found in zip(corners, nominal):
                if where is not None and corner not in where:
                    cells.append("")
                elif not found:
                    cells.append("no value")
                    open_items.append(f"{name} without mismatch at {corner}: the run gave no value")
                else:
                    cells.append(f"{worst(found, direction):.4g}")
            lines.append(cells)
    for label in RESULT_EXTRAS:
        lines.append([label, ""] + [extra_at(folder, label, corner, open_items) for corner in corners])
    return ["Row", "Limit"] + corners, lines, open_items


def render_results(header, lines, open_items, run):
    out = [".. generated by make results (python3 -m bedpam.crossings --results)", "",
           f"The figures come from {run}. Each cell is the worst value of its row at that corner;",
           "a blank cell is a corner that the row does not bear on. Sampled rows give the mean plus",
           "3 sigma of 30 fixed-seed mismatch samples, and the line below each gives the same",
           "figure without mismatch. skew_a_ps and skew_b_ps are each arm's skew without mismatch",
           "on the skew pattern (the skew bench's figure per arm), optics_skew_ps the skew between",
           "the bits of an arm that the optics gives on PRBS7 (mean delays over all edges, the",
           "larger arm), dcd_ps the largest rise-minus-fall delay of a segment on the skew pattern,",
           "with its sign, and preshoot_mv the largest move of a segment past its rail before an",
           "edge on PRBS7.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    out.append("")
    out += missed(open_items)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the crossings configuration, or with --results a signoff one")
    parser.add_argument("folder", help="folder of the runs: all/ and samples_CORNER/ (samples/ with --results)")
    parser.add_argument("--run", required=True, help="words that name the run, for the table's text")
    parser.add_argument("-o", "--output", help="rst file to write (default: standard output)")
    parser.add_argument("--sweep", help="comma-separated corners that the plain run covered")
    parser.add_argument("--results", action="store_true",
                        help="a line per row and a column per corner, from all/ and samples/")
    args = parser.parse_args(argv)
    sweep = set(args.sweep.split(",")) if args.sweep else None
    try:
        if args.results:
            text = render_results(*results(args.config, args.folder), args.run)
        else:
            text = render(*table(args.config, args.folder, args.run, sweep))
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if args.output:
        pathlib.Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
