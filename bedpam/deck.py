"""Run a bench deck outside signoff, at a corner of process, supply and temperature."""

import argparse
import json
import os
import pathlib
import subprocess
import sys

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("nom", "high", "low")
VIEWS = ("sch", "pex")
FAILURE_MARKS = ("Error", "ERROR", "aborted", "Timestep too small", "failed!")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# named corners of the limits file, for short command lines
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="nom", cap="nom"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-40, res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=100, res="low", cap="low"),
}


class SimulationError(Exception):
    """A bench that could not run, or whose simulator reported a failure."""


def environment_path(name):
    """A path that signoff hands to a command bench in the environment."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"environment variable {name} is not set")
    return pathlib.Path(value)


def prepare(folder, osdi=()):
    """Run folder with the project's .spiceinit: one thread per ngspice run, and compiled models."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [SPICEINIT]
    for path in osdi:
        if not pathlib.Path(path).is_file():
            raise SimulationError(f"no compiled model {path} (make model)")
        lines.append(f"osdi '{pathlib.Path(path).resolve()}'\n")
    (folder / ".spiceinit").write_text("".join(lines))
    return folder


def simulate(folder, deck, log):
    """ngspice in batch on a deck in its run folder; returns the log, and any failure raises."""
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, capture_output=True, text=True)
    path = pathlib.Path(folder) / log
    text = path.read_text(errors="replace") if path.is_file() else ""
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}, see {path}")
    failures = [line for line in text.splitlines() if any(mark in line for mark in FAILURE_MARKS)]
    if failures:
        raise SimulationError(f"ngspice reported a failure on {deck} ({failures[0].strip()}), see {path}")
    return text


def model_lines(process, res="nom", cap="nom", mismatch=False):
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    if res not in SPREADS or cap not in SPREADS:
        raise ValueError(f"resistor and capacitor spreads are nom, high or low, not {res!r}, {cap!r}")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        raise FileNotFoundError(f"no SKY130 combined models under {kit}")
    switch = 1 if mismatch else 0
    lines = [
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    # the fixed-width resistor cells that an extracted netlist names come from rescap
    spread = {"nom": "typical", "high": "high", "low": "low"}
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{spread[res]}__cap_{spread[cap]}.spice",
        f".include {kit}/rescap/res_{spread[res]}__cap_{spread[cap]}__lin.spice",
    ]
    return lines


def header(process, vdd, temp, vdrv=None, res="nom", cap="nom", params=None, seed=1, mismatch=False):
    """Models, seed, temperature and supply parameters of one corner, as deck lines."""
    vdrv = vdd if vdrv is None else vdrv
    lines = [f"* {process}, vdd {vdd} V, vdrv {vdrv} V, {temp} C, res {res}, cap {cap}"]
    lines += model_lines(process, res, cap, mismatch)
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}", f".param vdrv={vdrv}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    return lines


def compose(bench, cells, process, vdd, temp, vdrv=None, res="nom", cap="nom",
            params=None, seed=1, mismatch=False):
    """Deck text: the bench's title, models, parameters, cells, then the bench body."""
    text = pathlib.Path(bench).read_text()
    title, _, body = text.partition("\n")
    lines = [title] + header(process, vdd, temp, vdrv, res, cap, params, seed, mismatch)
    for cell in cells:
        lines.append(f".include {pathlib.Path(cell).resolve()}")
    # benches name project files from $ROOT, as signoff's runs do
    return "\n".join(lines) + "\n" + body.replace("$ROOT", str(pathlib.Path.cwd().resolve()))


def describe(stim, path, conditions):
    """Copy of a stimulus description with the conditions of the run that played it."""
    try:
        description = json.loads(pathlib.Path(stim).read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{stim}: not a stimulus description ({error})") from error
    description["run"] = conditions
    pathlib.Path(path).write_text(json.dumps(description, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", help="bench deck; without it only the header is written")
    parser.add_argument("--cells", nargs="*", default=[], help="subcircuit netlists to include")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="a named corner of the limits file")
    parser.add_argument("--process", choices=PROCESSES)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vdrv", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=SPREADS)
    parser.add_argument("--cap", choices=SPREADS)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--view", choices=VIEWS, default="sch", help="cells given, for the run's description")
    parser.add_argument("--describe", metavar="JSON",
                        help="stimulus description to copy into the run folder, named after the bench, "
                             "with the run's corner and view")
    parser.add_argument("--dir", default="build/run", help="run folder")
    parser.add_argument("--run", action="store_true", help="run ngspice in the run folder")
    args = parser.parse_args(argv)

    corner = dict(CORNERS.get(args.corner or "tt"))
    for key in ("process", "vdd", "temp", "res", "cap"):
        if getattr(args, key) is not None:
            corner[key] = getattr(args, key)
    params = dict(item.split("=", 1) for item in args.param)
    folder = prepare(args.dir)
    if args.bench is None:
        path = folder / "header.sp"
        path.write_text("\n".join(header(corner["process"], corner["vdd"], corner["temp"], args.vdrv,
                                          corner["res"], corner["cap"], params, args.seed,
                                          args.mismatch)) + "\n")
        print(path)
        return 0
    deck = folder / "run.sp"
    deck.write_text(compose(args.bench, args.cells, corner["process"], corner["vdd"], corner["temp"],
                            args.vdrv, corner["res"], corner["cap"], params, args.seed, args.mismatch))
    try:
        if args.describe:
            vdrv = corner["vdd"] if args.vdrv is None else args.vdrv
            describe(args.describe, folder / f"{pathlib.Path(args.bench).stem}.json",
                     dict(process=corner["process"], vdd=corner["vdd"], vdrv=vdrv, temp=corner["temp"],
                          res=corner["res"], cap=corner["cap"], view=args.view))
        if not args.run:
            print(deck)
            return 0
        log = simulate(folder, "run.sp", "run.log")
    except SimulationError as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
