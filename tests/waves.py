"""Synthetic segment waveforms with known answers, written as ngspice binary raw files."""

import json

import numpy as np

from bedpam.prbs import BIT_NAMES, binary_bits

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
    """Straight-ramp NRZ: each change starts at its boundary plus delay and takes its 0-100% time.

    A ramp cut short by the next change jumps to its full level as that change begins.
    """
    bits = np.asarray(bits)
    values = np.full_like(time, low + (high - low) * bits[0])
    changes = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    begins = start + changes * unit + delay
    firsts = np.searchsorted(time, begins)
    lasts = np.append(firsts[1:], len(time))
    for index, begin, first, last in zip(changes, begins, firsts, lasts):
        span = rise if bits[index] else fall
        target = low + (high - low) * bits[index]
        origin = low + (high - low) * bits[index - 1]
        fraction = np.clip((time[first:last] - begin) / span, 0, 1)
        values[first:last] = origin + (target - origin) * fraction
    return values


def prbs_run(tmp_path, symbols, preamble=0, unit=400e-12, start=2e-9, vdrv=1.8,
             delays=None, rises=None, falls=None, swings=None, swap_lanes=False,
             power=True, name="run", width=2, pin_swings=None, step=STEP):
    """Raw file and description of an ideal chain with per-segment delay, edges and swing.

    rises and falls are 20-80% times; the ramps are straight, so 0-100% is 1/0.6 of them.
    pin_swings are differential p-p amplitudes by bit. swap_lanes exchanges the MSB and
    LSB bits, or the two bits it names. The description has a bits key only for PAM-8,
    like those written before PAM-8.
    """
    names = BIT_NAMES[width]
    delays = delays or {}
    rises = rises or {}
    falls = falls or {}
    swings = swings or {}
    pin_swings = pin_swings or {}
    symbols = np.asarray(symbols, dtype=np.int8)
    true = dict(zip(names, binary_bits(symbols, width)))
    if swap_lanes:
        first, second = ("msb", "lsb") if swap_lanes is True else swap_lanes
        true[first], true[second] = true[second], true[first]
    lanes = {f"seg_a_{bit}": true[bit] for bit in names}
    lanes.update({f"seg_b_{bit}": 1 - true[bit] for bit in names})
    stop = start + (len(symbols) + 3) * unit
    time = np.arange(0, stop, step)
    traces = {}
    for segment in lanes:
        traces[segment] = nrz(time, lanes[segment], unit, start, delays.get(segment, 150e-12),
                              rises.get(segment, 40e-12) / 0.6, falls.get(segment, 40e-12) / 0.6,
                              0.0, swings.get(segment, 1.0) * vdrv)
    traces["vdrv"] = np.full_like(time, vdrv)
    traces["vdrv_dc"] = np.full_like(time, vdrv)
    if power:
        for bit in names:
            quarter = 0.25 * pin_swings.get(bit, 0.33)
            pin = nrz(time, true[bit], unit, start, -15e-12, 30e-12, 30e-12, -quarter, quarter)
            traces[f"{bit}_p"] = 1.2 + pin
            traces[f"{bit}_n"] = 1.2 - pin
        traces["vdd_src"] = np.full_like(time, 1.8)
        traces["vdrv_src"] = np.full_like(time, vdrv)
        traces["i(vvdd)"] = np.full_like(time, -2e-3)
        traces["i(vvdrv)"] = np.full_like(time, -1e-3)
    raw = tmp_path / f"{name}.raw"
    write_raw(raw, time, traces)
    description = {"unit": unit, "start": start, "stop": start + len(symbols) * unit,
                   "preamble": preamble, "symbols": [int(s) for s in symbols]}
    if width != 2:
        description["bits"] = width
    stim = tmp_path / f"{name}.json"
    stim.write_text(json.dumps(description))
    return raw, stim
