#!/usr/bin/env python3
"""Saturation margins at the operating point, on the schematic cells under the core's SPICE level.

The flat extracted core renumbers its devices, so the margins are probed on the
schematic hierarchy instead. Capacitance-only extraction cannot move an
operating point, so the figure holds for the drawn core too.
"""

import pathlib
import re
import sys

# this checkout's package, not whichever one pip last installed
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bedpam.deck import SimulationError, environment_path, prepare, simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "dcop.sp"
LEVELS = (ROOT / "spice" / "core.spice", ROOT / "spice" / "bedpam.spice", ROOT / "benches" / "fixture.spice")


def margin(header, netlist, folder):
    for path in (header, netlist, BODY, *LEVELS):
        if not path.is_file():
            raise SimulationError(f"no file {path}")
    prepare(folder)

    # the bench's own includes of project files give way to absolute ones
    title, _, body = BODY.read_text().partition("\n")
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    includes = [header, netlist, *LEVELS]
    deck = "\n".join([title] + [f".include {path.resolve()}" for path in includes] + [body]) + "\n"
    (folder / "dcop_run.sp").write_text(deck)

    log = simulate(folder, "dcop_run.sp", "dcop_run.log")
    margins = re.findall(r"margin (-?[0-9.eE+-]+) mV", log)
    found = re.search(r"^margin_mv = (\S+)", log, re.MULTILINE)
    if len(margins) != 26 or not found:
        raise SimulationError(f"expected 26 device margins and their minimum in {folder / 'dcop_run.log'}, "
                              f"found {len(margins)}")
    return float(found.group(1))


def main():
    try:
        value = margin(environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"),
                       environment_path("SIGNOFF_DIR"))
    except SimulationError as error:
        print(f"dcop: {error}", file=sys.stderr)
        return 1
    print(f"margin_mv = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
