#!/usr/bin/env python3
"""Saturation margins at the operating point, on the schematic cells under the core's SPICE level.

The flat extracted core renumbers its devices, so the margins are probed on the
schematic hierarchy instead. Capacitance-only extraction cannot move an
operating point, so the figure holds for the drawn core too.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "dcop.sp"
LEVELS = (ROOT / "spice" / "core.spice", ROOT / "spice" / "bedpam.spice", ROOT / "benches" / "fixture.spice")


def fail(message):
    print(f"dcop: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name):
    value = os.environ.get(name)
    if not value:
        fail(f"environment variable {name} is not set")
    return pathlib.Path(value)


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    for path in (header, netlist, BODY, *LEVELS):
        if not path.is_file():
            fail(f"no file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # the bench's own includes of project files give way to absolute ones
    title, _, body = BODY.read_text().partition("\n")
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    includes = [header, netlist, *LEVELS]
    deck = "\n".join([title] + [f".include {path.resolve()}" for path in includes] + [body]) + "\n"
    (folder / "dcop_run.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "-o", "dcop_run.log", "dcop_run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log_path = folder / "dcop_run.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        fail(f"ngspice failed, see {log_path}")
    margins = re.findall(r"margin (-?[0-9.eE+-]+) mV", log)
    found = re.search(r"^margin_mv = (\S+)", log, re.MULTILINE)
    if len(margins) != 26 or not found:
        fail(f"expected 26 device margins and their minimum in {log_path}, found {len(margins)}")
    print(f"margin_mv = {float(found.group(1)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
