#!/usr/bin/env python3
"""Phase margin of every resistive-feedback inverter loop in cml2cmos, once per lane kind.

The converter stays schematic here, because the flat extracted core has no
resistor to break. The drawn wiring of both loop nets and of the converter's
output is taken from the extracted core.
"""

import pathlib
import re
import sys

# this checkout's package, not whichever one pip last installed
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bedpam.deck import SimulationError, environment_path, prepare, simulate
from bedpam.merge import statements

LANES = ("segdrv_msb", "segdrv_lsb")
EXTRACTED = pathlib.Path(__file__).resolve().parent.parent / "build" / "extracted" / "core_merged.spice"
EXTRACTED_LANE = "xconv_a_msb_"
EXTRACTED_OUT = "cv_a_msb"
SOURCE_OHMS = 1000

def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def subckt(lines, name):
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            for end in range(start + 1, len(lines)):
                if lines[end].lower().startswith(".ends"):
                    return lines[start:end + 1]
            fail(f"subckt {name} has no .ends")
    return None


def feedback_resistors(body):
    """Index, input net and output net of every res_high_po around an inverter."""
    devices = [line.split() for line in body]
    gates_to_drains = {(words[2], words[1]) for words in devices
                       if len(words) > 5 and words[0][0] in "xX" and "fet_" in words[5]}
    found = []
    for index, words in enumerate(devices):
        if len(words) > 4 and words[0][0] in "xX" and words[4].endswith("res_high_po"):
            for inner, outer in ((words[1], words[2]), (words[2], words[1])):
                if (inner, outer) in gates_to_drains:
                    found.append((index, inner, outer))
                    break
    if not found:
        fail("no res_high_po from an inverter output back to its input in cml2cmos")
    return found


def load_instance(lines, lane):
    """The lane's segment driver, which loads the converter output as in the core."""
    cell = subckt(lines, lane)
    if cell is None:
        fail(f"no .subckt {lane} in the netlist to load the converter with")
    nets = {"in": "out", "vdd": "vdd", "vdrv": "vdrv", "vss": "0"}
    ports = [port for port in cell[0].split()[2:] if "=" not in port]
    if "in" not in [port.lower() for port in ports]:
        fail(f"{lane} has no port named in for the converter output")
    return "xload " + " ".join(nets.get(port.lower(), f"load_{port}") for port in ports) + f" {lane}"


def wiring(path, nets):
    """Wiring capacitance of each converter net, keyed as given, from its lane A-MSB name in the extracted core."""
    if not path.is_file():
        fail(f"no extracted core at {path} (make pex)")
    total = {net: 0.0 for net in nets}
    for line in statements(path.read_text()):
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        try:
            value = float(words[3])
        except ValueError:
            fail(f"unreadable capacitor in {path}: {line}")
        for net, extracted in nets.items():
            if extracted in words[1:3]:
                total[net] += value
    missing = [extracted for net, extracted in nets.items() if total[net] == 0.0]
    if missing:
        fail(f"no capacitance on {', '.join(missing)} in {path}")
    return total


def deck(header, netlist, cell, lane, loop, loads):
    lines = statements(netlist.read_text())
    ports = [word for word in cell[0].split()[2:] if "=" not in word]
    # the cell's own wire estimates give way to the extracted wiring added below
    body = [line for line in cell[1:-1] if not line.lower().startswith("cw_")]
    index, inner, outer = loop

    # the resistor end at the inverter output moves to loop_load, and the output net becomes a port
    if outer in ports:
        fail(f"feedback resistor drives port {outer}, expected an internal net")
    words = body[index].split()
    words[1:3] = [inner, "loop_load"] if words[1] == inner else ["loop_load", inner]
    body[index] = " ".join(words)
    # the drawn core's wiring on both ends of the loop, as grounded capacitors
    extra = [f"cx_{net} {net} vss {loads[net]:.4g}" for net in (inner, outer)]
    modified = [f".subckt cml2cmos_loop {' '.join(ports)} {outer} loop_load", *body, *extra,
                ".ends cml2cmos_loop"]

    nets = {"inp": "inp", "inn": "inn", "out": "out", "ibias": "ibias", "pd": "0", "vdd": "vdd", "vdrv": "vdrv",
            "vss": "0"}
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        fail(f"unexpected cml2cmos ports {' '.join(missing)}")
    top = [nets[port.lower()] for port in ports] + ["loop_drive", "loop_load"]

    # Middlebrook's double injection is used because the inverter output and the resistor are both
    # a few kilohms, so a lone voltage or current injection would be off by their ratio.
    return f"""cml2cmos feedback loop at {outer}, {lane} load
.include {pathlib.Path(header).resolve()}
.include {netlist.resolve()}
{chr(10).join(modified)}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdrv}}
vcm cm 0 {{vdd-0.5}}
rp cm inp {SOURCE_OHMS}
rn cm inn {SOURCE_OHMS}
ib 0 ibias 20u
xdut {' '.join(top)} cml2cmos_loop
{load_instance(lines, lane)}
cwire out 0 {loads['out']:.4g}
vinj loop_load loop_drive dc 0 ac 0
iinj 0 loop_load dc 0 ac 0
.control
op
alter vinj acmag=1
ac dec 50 1e5 1e12
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1e5 1e12
let ratio_voltage = -ac1.v(loop_drive)/ac1.v(loop_load)
let ratio_current = ac2.i(vinj)/(1 - ac2.i(vinj))
let gain = (ratio_voltage*ratio_current - 1)/(ratio_voltage + ratio_current + 2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac unity when gain_db=0 fall=1
meas ac phase_unity find phase at=unity
let pm_deg = 180 + phase_unity
let gain_dc = gain_db[0]
print gain_dc
print unity
print pm_deg
.endc
.end
"""


def measure(folder, name, lane, text):
    path = folder / f"loop_{name}.sp"
    path.write_text(text)
    try:
        log = simulate(folder, path.name, f"loop_{name}.log")
    except SimulationError as error:
        fail(f"{error}; a failed measure means the loop gain with the {lane} load never crosses unity")
    match = re.search(r"^pm_deg\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        fail(f"no phase margin in loop_{name}.log")
    return float(match.group(1))


def main():
    try:
        netlist = environment_path("SIGNOFF_NETLIST")
        header = environment_path("SIGNOFF_HEADER")
        folder = environment_path("SIGNOFF_DIR")
    except SimulationError as error:
        fail(str(error))
    if not netlist.is_file():
        fail(f"no netlist at {netlist}")
    if not pathlib.Path(header).is_file():
        fail(f"no header at {header}")
    cell = subckt(statements(netlist.read_text()), "cml2cmos")
    if cell is None:
        fail(f"no .subckt cml2cmos in {netlist}")
    prepare(folder)

    loops = feedback_resistors(list(cell[1:-1]))
    for lane in LANES:
        for loop in loops:
            name = f"{lane}_{loop[2]}"
            loads = wiring(EXTRACTED, {loop[1]: EXTRACTED_LANE + loop[1], loop[2]: EXTRACTED_LANE + loop[2],
                                       "out": EXTRACTED_OUT})
            value = measure(folder, name, lane, deck(header, netlist, cell, lane, loop, loads))
            print(f"pm_deg = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
