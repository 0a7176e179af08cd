"""Synthetic segment waveforms with known answers, written as ngspice binary raw files."""

import json

import numpy as np

from bedpam.prbs import binary_bits

STEP = 1e-12


def write_raw(path, time, traces):
    names = list(traces)
    header = [
        "Title: synthetic waveforms",
        "Date: none",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {len(time)}",
        "Variables:",
        "\t0\ttime\ttime",
    ]
    for index, name in enumerate(names, start=1):
        kind = "current" if name.startswith("i(") else "voltage"
        header.append(f"\t{index}\t{name if name.startswith('i(') else f'v({name})'}\t{kind}")
    header.append("Binary:")
    data = np.column_stack([time] + [traces[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(data.tobytes())


def nrz(time, bits, unit, start, delay, rise, fall, low, high):
    """Straight-ramp NRZ: each change starts at its boundary plus delay and takes its 0-100% time."""
    values = np.full_like(time, low + (high - low) * bits[0])
    level = bits[0]
    for index in range(1, len(bits)):
        if bits[index] == level:
            continue
        begin = start + index * unit + delay
        span = rise if bits[index] else fall
        target = low + (high - low) * bits[index]
        origin = low + (high - low) * level
        mask = time >= begin
        fraction = np.clip((time[mask] - begin) / span, 0, 1)
        values[mask] = origin + (target - origin) * fraction
        level = bits[index]
    return values


def prbs_run(tmp_path, symbols, preamble=0, unit=400e-12, start=2e-9, vdrv=1.8,
             delays=None, rises=None, falls=None, swings=None, swap_lanes=False,
             power=True, name="run"):
    """Raw file and description of an ideal chain with per-segment delay, edges and swing.

    rises and falls are 20-80% times; the ramps are straight, so 0-100% is 1/0.6 of them.
    """
    segments = ("seg_a_msb", "seg_a_lsb", "seg_b_msb", "seg_b_lsb")
    delays = delays or {}
    rises = rises or {}
    falls = falls or {}
    swings = swings or {}
    symbols = np.asarray(symbols, dtype=np.int8)
    msb, lsb = binary_bits(symbols)
    if swap_lanes:
        msb, lsb = lsb, msb
    lanes = {"seg_a_msb": msb, "seg_a_lsb": lsb, "seg_b_msb": 1 - msb, "seg_b_lsb": 1 - lsb}
    stop = start + (len(symbols) + 3) * unit
    time = np.arange(0, stop, STEP)
    traces = {}
    for segment in segments:
        traces[segment] = nrz(time, lanes[segment], unit, start, delays.get(segment, 150e-12),
                              rises.get(segment, 40e-12) / 0.6, falls.get(segment, 40e-12) / 0.6,
                              0.0, swings.get(segment, 1.0) * vdrv)
    traces["vdrv"] = np.full_like(time, vdrv)
    traces["vdrv_dc"] = np.full_like(time, vdrv)
    if power:
        for bit, pins in ((msb, ("msb_p", "msb_n")), (lsb, ("lsb_p", "lsb_n"))):
            pin = nrz(time, bit, unit, start, -15e-12, 30e-12, 30e-12, -0.0825, 0.0825)
            traces[pins[0]] = 1.2 + pin
            traces[pins[1]] = 1.2 - pin
        traces["vdd_src"] = np.full_like(time, 1.8)
        traces["vdrv_src"] = np.full_like(time, vdrv)
        traces["i(vvdd)"] = np.full_like(time, -2e-3)
        traces["i(vvdrv)"] = np.full_like(time, -1e-3)
    raw = tmp_path / f"{name}.raw"
    write_raw(raw, time, traces)
    description = {"unit": unit, "start": start, "stop": start + len(symbols) * unit,
                   "preamble": preamble, "symbols": [int(s) for s in symbols]}
    stim = tmp_path / f"{name}.json"
    stim.write_text(json.dumps(description))
    return raw, stim
