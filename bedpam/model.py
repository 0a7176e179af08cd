"""Parameters of the Verilog-A model from transistor runs, and the model's own runs."""

import math
import pathlib
import re

import numpy as np

from bedpam.deck import SimulationError, prepare, simulate
from bedpam.optics import (SEGMENTS, WaveformError, analyse, crossings, edge_times, read_description,
                           read_raw, traces_for)

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = (ROOT / "build" / "model" / "rx.osdi", ROOT / "build" / "model" / "lane.osdi")
BITS = ("msb", "lsb")
LANES = ("a_msb", "a_lsb", "b_msb", "b_lsb")
SWEEP_VOLTS = 0.5
FINE_VOLTS = 0.01

# points each side of a sweep's centre; at sf, -40 C with vdrv above vdd every DC point
# needs gmin stepping (about 0.4 s of CPU), so the sweeps stay short
SWEEP_POINTS = 20
CALIBRATION_PASSES = 10
SETTLE_SYMBOLS = 2
REFERENCE_AMPS = 50e-6

# the model's equations are smooth, so the long runs can step up to a fifth of a unit interval
LONG_STEP = "80p"

# starting values of the lane's fitted parameters
LANE_START = {"tau": 100e-12, "shift": 0.0, "i_up": 8e-3, "i_down": 8e-3}


def lane_input(lane):
    """Receiver output pair that a lane takes, positive side first; arm B is swapped."""
    arm, bit = lane.split("_")
    pair = (f"rx_{bit}_p", f"rx_{bit}_n")
    return pair if arm == "a" else pair[::-1]


# fits

def receiver_fit(pin, out):
    """Small-signal gain at zero input and the limit of a tanh limiter, from a DC sweep."""
    pin, out = np.asarray(pin, dtype=float), np.asarray(out, dtype=float)
    if len(pin) < 5 or np.any(np.diff(pin) <= 0):
        raise WaveformError("the receiver sweep is too short or not increasing")
    if pin[0] >= 0 or pin[-1] <= 0:
        raise WaveformError("the receiver sweep does not span zero input")
    slope = np.gradient(out, pin)
    gain = float(np.interp(0.0, pin, slope))
    reach = float(np.abs(out).max())
    if gain <= 0 or reach <= 0:
        raise WaveformError(f"receiver gain {gain:.3g} and output {reach:.3g} must be positive")

    # the limit that fits the whole sweep best, with the gain held at its small-signal value
    candidates = np.linspace(reach, 2 * reach, 401)
    errors = [float(np.sum((out - limit * np.tanh(gain * pin / limit)) ** 2)) for limit in candidates]
    limit = float(candidates[int(np.argmin(errors))])
    if reach < 0.9 * limit:
        raise WaveformError("the receiver sweep ends before the output limits")
    return gain, limit


def pole(frequency, magnitude):
    """Frequency at which the magnitude falls 3 dB below its lowest-frequency value."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0 or below[0] == 0:
        raise WaveformError("the response never falls 3 dB within the sweep")
    index = below[0]
    # interpolate on a log frequency axis
    span = np.log(frequency[index - 1:index + 1])
    fraction = (magnitude[index - 1] - target) / (magnitude[index - 1] - magnitude[index])
    return float(math.exp(span[0] + fraction * (span[1] - span[0])))


def lane_transfer(drive, out, rail):
    """Input offset and the input step from 10% to 90% of the rail, from a DC sweep."""
    drive, out = np.asarray(drive, dtype=float), np.asarray(out, dtype=float)
    order = np.argsort(drive)
    drive, out = drive[order], out[order]
    levels = {}
    for share in (0.1, 0.5, 0.9):
        instants, _ = crossings(drive, out, share * rail)
        if len(instants) != 1:
            raise WaveformError(f"the lane output crosses {share:.0%} of the rail {len(instants)} times")
        levels[share] = float(instants[0])
    return levels[0.5], abs(levels[0.9] - levels[0.1])


def lane_timing(time, drive, out, rail, start, unit):
    """Mean delays from input zero crossing to output half-rail crossing, and mean 20-80% edges.

    The run starts settled, so every input crossing and output edge is paired
    in order from the beginning. Each pair must go the same way, and the delays
    after start must be positive and shorter than four unit intervals.
    """
    inputs, input_directions = crossings(time, drive, 0.0)
    outputs, output_directions = crossings(time, out, 0.5 * rail)

    # the last input may switch too late in the run for its output to show
    if not len(inputs) - 1 <= len(outputs) <= len(inputs):
        raise WaveformError(f"{len(inputs)} lane input crossings but {len(outputs)} output edges")
    count = len(outputs)
    if np.any(input_directions[:count] != output_directions):
        raise WaveformError("a lane output edge goes the wrong way")
    inputs = inputs[:count]
    keep = inputs > start
    if keep.sum() < 4:
        raise WaveformError(f"only {keep.sum()} lane edges after the settling symbols")
    delays = (outputs - inputs)[keep]
    output_directions = output_directions[keep]
    if np.any(delays <= 0) or np.any(delays > 4 * unit):
        raise WaveformError(f"a lane delay of {delays.max() * 1e12:.0f} ps is outside 0 to four unit intervals")
    rising = output_directions > 0
    rises, falls = edge_times(time, out, 0.2 * rail, 0.8 * rail, start)
    if not rises or not falls or rising.all() or not rising.any():
        raise WaveformError("the lane output has no full-swing edge in one direction")
    return {"delay_up": float(delays[rising].mean()), "delay_down": float(delays[~rising].mean()),
            "edge_up": float(np.mean(rises)), "edge_down": float(np.mean(falls))}


def calibrate(lane, target, measured):
    """One step of the lane's parameters towards the transistor timing.

    Edge times go inversely with the drive currents. The six limiting sections
    move the mean delay by about four times tau, and a unit of shift moves the
    rise-versus-fall difference by about twice tau.
    """
    updated = dict(lane)
    updated["i_up"] = lane["i_up"] * measured["edge_up"] / target["edge_up"]
    updated["i_down"] = lane["i_down"] * measured["edge_down"] / target["edge_down"]
    mean_error = 0.5 * ((target["delay_up"] + target["delay_down"])
                        - (measured["delay_up"] + measured["delay_down"]))
    updated["tau"] = max(1e-12, lane["tau"] + mean_error / 4)
    split_error = ((target["delay_up"] - target["delay_down"])
                   - (measured["delay_up"] - measured["delay_down"]))
    updated["shift"] = min(0.8, max(-0.8, lane["shift"] + split_error / (2 * lane["tau"])))
    return updated


def timing_error(target, measured):
    """Largest delay error in seconds and largest relative edge error."""
    delay = max(abs(target[key] - measured[key]) for key in ("delay_up", "delay_down"))
    edge = max(abs(target[key] / measured[key] - 1) for key in ("edge_up", "edge_down"))
    return delay, edge


def parameter_lines(receivers, lanes, iref_ohms):
    lines = [f"* model parameters written by bedpam.model"]
    for bit, values in receivers.items():
        lines.append(".param " + " ".join(f"rx_{bit}_{name}={value:.6g}" for name, value in values.items()))
    for lane, values in lanes.items():
        lines.append(".param " + " ".join(f"{lane}_{name}={value:.6g}" for name, value in values.items()))
    lines.append(f".param iref_ohms={iref_ohms:.6g}")
    return "\n".join(lines) + "\n"


# decks

def transistor_deck(title, header, netlist, stimulus, body):
    """A whole-circuit deck on the transistor cells that signoff gives."""
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'bedpam.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        *([f".include {stimulus}"] if stimulus else []),
        body,
        ".end",
    ]) + "\n"


def table_source(stimulus):
    """File-source lines that play a stimulus's table in place of its PWL include."""
    stimulus = pathlib.Path(stimulus)
    description = read_description(stimulus.with_suffix(".json"))
    table = stimulus.with_suffix(".txt")
    nodes = description.get("table_nodes")
    if not nodes or not table.is_file():
        raise SimulationError(f"{stimulus} has no file-source table (bedpam.prbs --table)")
    zeros = " ".join("0" for _ in nodes)
    ones = " ".join("1" for _ in nodes)
    return [f"a_pins %v([{' '.join(nodes)}]) pins_table",
            f'.model pins_table filesource (file="{table}" amploffset=[{zeros}] amplscale=[{ones}] '
            "timeoffset=0 timescale=1 timerelative=false amplstep=false)"]


def model_deck(title, header, parameters, stimulus, body, table=False):
    """The same fixture around the Verilog-A model, with the stimulus as PWL sources or a table."""
    source = table_source(stimulus) if table else [f".include {stimulus}"]
    return "\n".join([
        title,
        f".include {header}",
        f".include {parameters}",
        f".include {ROOT / 'spice' / 'bedpam_model.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        *source,
        body,
        ".end",
    ]) + "\n"


def static_body():
    """DC sweeps of each bit's differential pin drive, and an AC run where its output crosses zero.

    The open-circuit drive of each pin pair is swept symmetrically about the
    1.2 V common mode, while the other bit is held at its full drive. The bench's
    controlled source keeps the two pins of a pair opposite.
    """
    lines = ["* symmetric pin drive about the common mode", "vcm src_cm 0 1.2"]
    for bit in BITS:
        lines += [f"vsrc_{bit}_p src_{bit}_p src_cm dc 0.165 ac 0.5",
                  f"esrc_{bit}_n src_{bit}_n src_cm src_{bit}_p src_cm -1"]
    saves = ["v(msb_p)", "v(msb_n)", "v(lsb_p)", "v(lsb_n)", "v(src_msb_p)", "v(src_lsb_p)", "v(vdd)",
             "v(vdrv)", "v(iref)"]
    saves += [f"v(xdut.rx_{bit}_{side})" for bit in BITS for side in "pn"]
    saves += [f"v({name})" for name in SEGMENTS]
    lines.append(".save " + " ".join(saves))
    step = SWEEP_VOLTS / SWEEP_POINTS
    lines.append(".control")
    for bit in BITS:
        # the lanes switch within a few millivolts, so a fine sweep is centred where the
        # receiver's output difference crosses zero, wherever its offset puts that
        lines += [
            f"dc vsrc_{bit}_p {-SWEEP_VOLTS} {SWEEP_VOLTS} {step}",
            f"wrdata static_{bit}.txt " + " ".join(saves),
            f"meas dc zero_{bit} when v(xdut.rx_{bit}_p)=v(xdut.rx_{bit}_n)",
            f"set zero_{bit}_volts = $&zero_{bit}",
            f"let fine_start = zero_{bit} - {FINE_VOLTS}",
            f"let fine_stop = zero_{bit} + {FINE_VOLTS}",
            f"dc vsrc_{bit}_p $&fine_start $&fine_stop {FINE_VOLTS / SWEEP_POINTS}",
            f"wrdata fine_{bit}.txt " + " ".join(saves),
        ]
    lines += [
        "alter vsrc_lsb_p acmag = 0",
        "alter vsrc_msb_p dc = $zero_msb_volts",
        "ac dec 40 1e7 1e11",
        "let gain_msb = mag((v(xdut.rx_msb_p) - v(xdut.rx_msb_n)) / (v(msb_p) - v(msb_n)))",
        "wrdata ac_msb.txt gain_msb",
        "alter vsrc_msb_p acmag = 0",
        "alter vsrc_lsb_p acmag = 0.5",
        "alter vsrc_lsb_p dc = $zero_lsb_volts",
        "alter vsrc_msb_p dc = 0.165",
        "ac dec 40 1e7 1e11",
        "let gain_lsb = mag((v(xdut.rx_lsb_p) - v(xdut.rx_lsb_n)) / (v(lsb_p) - v(lsb_n)))",
        "wrdata ac_lsb.txt gain_lsb",
        ".endc",
    ]
    return saves, "\n".join(lines)


def step_body(stop):
    """A transient of the short step pattern, without the fixture's ripple."""
    saves = [f"v({name})" for name in SEGMENTS] + ["v(vdrv)", "v(vdrv_dc)"]
    saves += [f"v(xdut.rx_{bit}_{side})" for bit in BITS for side in "pn"]
    return "\n".join([
        ".param ripple=0",
        ".save " + " ".join(saves),
        f".tran 2p {stop:.9g}",
        ".control", "run", "write steps.raw", ".endc",
    ])


def prbs_body(raw, stop, step="2p"):
    saves = [f"v({name})" for name in SEGMENTS] + ["v(vdrv)", "v(vdrv_dc)"]
    return "\n".join([
        ".save " + " ".join(saves),
        f".tran {step} {stop:.9g}",
        ".control", "run", f"write {raw}", "rusage time", ".endc",
    ])


def read_table(path, names):
    """Columns of an ngspice wrdata file, which repeats the scale before every vector."""
    if not path.is_file():
        raise SimulationError(f"no table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable table {path} ({error})") from error
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def cpu_seconds(log):
    """Analysis time that ngspice reports, in seconds."""
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    if not found:
        raise SimulationError("ngspice printed no analysis time")
    return float(found[-1])


# characterisation

def characterise_static(folder, header, netlist):
    """Receiver gain, limit, pole and drop, termination, and each lane's offset and input span."""
    saves, body = static_body()
    (folder / "static.sp").write_text(transistor_deck("model characterisation: sweeps and AC", header,
                                                      netlist, None, body))
    simulate(folder, "static.sp", "static.log")

    receivers, transfers = {}, {}
    for bit in BITS:
        table = read_table(folder / f"static_{bit}.txt", saves)
        pin = table[f"v({bit}_p)"] - table[f"v({bit}_n)"]
        source = 2 * table[f"v(src_{bit}_p)"] - 2 * 1.2
        out = table[f"v(xdut.rx_{bit}_p)"] - table[f"v(xdut.rx_{bit}_n)"]
        offset = float(np.interp(0.0, pin, out))
        gain, limit = receiver_fit(pin, out - offset)
        middle = (table[f"v(xdut.rx_{bit}_p)"] + table[f"v(xdut.rx_{bit}_n)"]) / 2
        drop = float(np.interp(0.0, pin, table["v(vdd)"] - middle))

        # termination from the divider of the 50 ohm sources at the sweep's ends
        ends = [0, -1]
        ratio = np.mean([pin[index] / source[index] for index in ends])
        if not 0 < ratio < 1:
            raise WaveformError(f"pin to source ratio {ratio:.3g} of the {bit} receiver is not a divider")
        r_term = 0.5 * 100 * ratio / (1 - ratio)

        ac = read_table(folder / f"ac_{bit}.txt", [f"gain_{bit}"])
        receivers[bit] = {"gain": gain, "limit": limit, "offset": offset,
                          "pole": pole(ac["scale"], ac[f"gain_{bit}"]), "drop": drop, "r_term": r_term}

        # the lanes switch within a few millivolts, so their transfer comes from the fine sweep
        fine = read_table(folder / f"fine_{bit}.txt", saves)
        rail = float(np.median(fine["v(vdrv)"]))
        for arm in ("a", "b"):
            lane = f"{arm}_{bit}"
            positive, negative = lane_input(lane)
            drive = fine[f"v(xdut.{positive})"] - fine[f"v(xdut.{negative})"]
            offset, span = lane_transfer(drive, fine[f"v(seg_{lane})"], rail)
            transfers[lane] = {"offset": offset, "vlin": max(span / 2, 1e-4)}

    # the reference input's voltage at its operating point
    first = read_table(folder / "static_msb.txt", saves)
    return receivers, transfers, float(np.median(first["v(iref)"]))


def lane_timings(raw, description, log=print):
    """Each lane's timing, or None for a lane that does not follow its input in this run."""
    time, traces = read_raw(raw, list(SEGMENTS) + ["vdrv_dc"] + [f"xdut.rx_{bit}_{side}" for bit in BITS
                                                                 for side in "pn"])
    rail = float(np.median(traces["vdrv_dc"]))
    start = description["start"] + SETTLE_SYMBOLS * description["unit"]
    timings = {}
    for lane in LANES:
        positive, negative = lane_input(lane)
        drive = traces[f"xdut.{positive}"] - traces[f"xdut.{negative}"]
        try:
            timings[lane] = lane_timing(time, drive, traces[f"seg_{lane}"], rail, start, description["unit"])
        except WaveformError as error:
            log(f"lane {lane}: {error}")
            timings[lane] = None
    return timings


def characterise(folder, header, netlist, stimulus, log=print):
    """Model parameters at the corner of the header, from the transistors, then calibrated.

    The lane timing comes from a short transient of the whole circuit, so the
    core is driven by the receivers and loaded by the fixture's segments. The
    model is then run on the same pattern and its lane parameters moved until
    each lane's delays and edges agree, or the passes run out.

    A lane that does not follow its input in the transistor run has no timing
    to fit, so it keeps its starting timing, and its receiver and offset
    parameters decide what the model does with it. The residual is None when
    no lane could be fitted.
    """
    folder = prepare(folder, OSDI)
    description = read_description(pathlib.Path(stimulus).with_suffix(".json"))
    stop = description["stop"] + 2 * description["unit"]

    receivers, transfers, reference = characterise_static(folder, header, netlist)
    iref_ohms = max(reference, 0.01) / REFERENCE_AMPS

    steps = folder / "transistor_steps"
    steps.mkdir(exist_ok=True)
    prepare(steps, OSDI)
    (steps / "steps.sp").write_text(transistor_deck("model characterisation: lane steps", header, netlist,
                                                    stimulus, step_body(stop)))
    simulate(steps, "steps.sp", "steps.log")
    target = lane_timings(steps / "steps.raw", description, log=lambda text: log(f"transistors: {text}"))
    fitted = [lane for lane in LANES if target[lane] is not None]

    lanes = {lane: dict(transfers[lane], **LANE_START) for lane in LANES}
    parameters = folder / "parameters.spice"
    parameters.write_text(parameter_lines(receivers, lanes, iref_ohms))
    if not fitted:
        return parameters, receivers, lanes, None

    model = folder / "model_steps"
    model.mkdir(exist_ok=True)
    prepare(model, OSDI)
    best = None
    for number in range(CALIBRATION_PASSES):
        parameters.write_text(parameter_lines(receivers, lanes, iref_ohms))
        (model / "steps.sp").write_text(model_deck("model calibration: lane steps", header, parameters,
                                                   stimulus, step_body(stop)))
        simulate(model, "steps.sp", "steps.log")
        measured = lane_timings(model / "steps.raw", description, log=lambda text: log(f"model: {text}"))
        if any(measured[lane] is None for lane in fitted):
            log(f"calibration pass {number + 1}: a lane of the model lost its edges")
            break
        errors = [timing_error(target[lane], measured[lane]) for lane in fitted]
        delay = max(error[0] for error in errors)
        edge = max(error[1] for error in errors)
        log(f"calibration pass {number + 1}: delay error {delay * 1e12:.2f} ps, edge error {edge:.1%}")
        # a 1% edge error weighs as much as 1 ps of delay
        score = delay + edge * 1e-10
        if best is None or score < best[0]:
            best = (score, {lane: dict(values) for lane, values in lanes.items()}, delay, edge)
        if delay < 0.5e-12 and edge < 0.01:
            break
        lanes = {lane: calibrate(lanes[lane], target[lane], measured[lane]) if lane in fitted else lanes[lane]
                 for lane in LANES}

    # a lane the model cannot follow keeps its closest pass, and the agreement row judges the result
    if best is None:
        log("the model's lanes lost their edges on the first pass, so they keep their starting timing")
        return parameters, receivers, lanes, None
    _, lanes, delay, edge = best
    parameters.write_text(parameter_lines(receivers, lanes, iref_ohms))
    residual = {"delay_ps": delay * 1e12, "edge_pct": edge * 100}
    return parameters, receivers, lanes, residual


def prbs_run(folder, deck, raw, description):
    """Run one PRBS deck, and return its figures from the optics and its analysis time."""
    folder = prepare(folder, OSDI)
    (folder / "run.sp").write_text(deck)
    log = simulate(folder, "run.sp", "run.log")
    time, traces = read_raw(folder / raw, traces_for(power=False))
    return analyse(time, traces, description), cpu_seconds(log)
