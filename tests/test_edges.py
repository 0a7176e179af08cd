import numpy as np
import pytest

from bedpam import edges, optics
from waves import prbs_run, write_raw

SKEW_PATTERN = [0, 3, 0, 3, 1, 2, 1, 2] * 4


def skew_of(tmp_path, **changes):
    raw, stim = prbs_run(tmp_path, SKEW_PATTERN, power=False, **changes)
    time, traces = optics.read_raw(raw, list(optics.SEGMENTS) + ["vdrv_dc"])
    return edges.skew(time, traces, optics.read_description(stim))


def test_no_skew(tmp_path):
    assert skew_of(tmp_path) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("late", ["seg_a_msb", "seg_a_lsb", "seg_b_msb", "seg_b_lsb"])
def test_like_edge_skew_each_lane(tmp_path, late):
    delays = {name: 150e-12 for name in optics.SEGMENTS}
    delays[late] = 175e-12
    assert skew_of(tmp_path, delays=delays) == pytest.approx(25, abs=0.5)


def test_rise_fall_delay_difference_shows(tmp_path):
    # rising edges 40 ps late at half swing in every lane: like edges cancel, opposite ones do not
    rises = {name: 88e-12 for name in optics.SEGMENTS}
    falls = {name: 40e-12 for name in optics.SEGMENTS}
    value = skew_of(tmp_path, rises=rises, falls=falls)
    assert value == pytest.approx(40, abs=1.5)


def test_missing_edge_fails(tmp_path):
    raw, stim = prbs_run(tmp_path, SKEW_PATTERN, power=False, swings={"seg_a_lsb": 0.3})
    time, traces = optics.read_raw(raw, list(optics.SEGMENTS) + ["vdrv_dc"])
    with pytest.raises(optics.WaveformError):
        edges.skew(time, traces, optics.read_description(stim))


def ripple_pair(tmp_path, shift):
    clock = [0, 3] * 24
    off, stim = prbs_run(tmp_path, clock, power=False, name="off")
    on, _ = prbs_run(tmp_path, clock, power=False, name="on")
    time, traces = optics.read_raw(on, list(optics.SEGMENTS) + ["vdrv_dc"])
    moved = dict(traces)
    moved[shift[0]] = __import__("numpy").interp(time - shift[1](time), time, traces[shift[0]])
    write_raw(on, time, moved)
    return on, off, stim


@pytest.mark.parametrize("segment", ["seg_a_msb", "seg_b_lsb"])
def test_ripple_displacement_known(tmp_path, segment):
    import numpy as np
    on, off, stim = ripple_pair(tmp_path, (segment, lambda t: 6e-12 * np.sin(2 * np.pi * 125e6 * t)))
    assert edges.main(["ripple", str(on), str(off), "--stim", str(stim)]) == 0
    time_on, traces_on = optics.read_raw(on, list(optics.SEGMENTS) + ["vdrv_dc"])
    time_off, traces_off = optics.read_raw(off, list(optics.SEGMENTS) + ["vdrv_dc"])
    value = edges.displacement(time_on, traces_on, time_off, traces_off, optics.read_description(stim))
    assert 10 < value <= 12.5


def test_ripple_command_fails_on_truncated(tmp_path):
    on, off, stim = ripple_pair(tmp_path, ("seg_a_msb", lambda t: 0 * t))
    on.write_bytes(on.read_bytes()[:5000])
    assert edges.main(["ripple", str(on), str(off), "--stim", str(stim)]) != 0


def power_down_run(tmp_path, wake_at, idle_amps, width=2, symbols=None, late=None):
    import numpy as np
    from waves import nrz
    unit, start, pd_fall = 400e-12, 2e-9, 30e-9
    symbols = np.array([0, 3] * 85 if symbols is None else symbols)
    late = late or {}
    names = optics.segment_names(width)
    raw, stim = prbs_run(tmp_path, symbols, power=False, name="pd", width=width)
    time, traces = optics.read_raw(raw, list(names) + ["vdrv", "vdrv_dc"])
    for name in names:
        traces[name] = np.where(time < late.get(name, wake_at), 0.0, traces[name])
    traces["pd"] = 1.8 - nrz(time, [0, 1], pd_fall - start, start, 0, 100e-12, 100e-12, 0, 1.8)
    supply = np.where(time < pd_fall, -idle_amps, -3e-3)
    traces["i(vvdd)"] = 0.6 * supply
    traces["i(vvdrv)"] = 0.4 * supply
    write_raw(raw, time, traces)
    return raw, stim


@pytest.mark.parametrize("wake_at", [36e-9, 52e-9])
def test_power_down_known(tmp_path, wake_at):
    raw, stim = power_down_run(tmp_path, wake_at, 4e-6)
    time, traces = optics.read_raw(raw, list(optics.SEGMENTS) + ["vdrv", "vdrv_dc", "pd",
                                                                  "i(vvdd)", "i(vvdrv)"])
    idle, wake = edges.power_down(time, traces, optics.read_description(stim))
    assert idle == pytest.approx(4, rel=1e-3)
    # the first whole symbol centre after the segments start, 150 ps delay plus the ramp
    assert wake_at * 1e9 - 30 < wake < wake_at * 1e9 - 30 + 0.8


def test_power_down_never_waking_fails(tmp_path):
    raw, stim = power_down_run(tmp_path, 80e-9, 4e-6)
    assert edges.main(["pd", str(raw), "--stim", str(stim)]) != 0


def lanes_of(tmp_path, **changes):
    raw, stim = prbs_run(tmp_path, [0, 3, 1, 2] * 4, power=False, **changes)
    time, traces = optics.read_raw(raw, list(optics.SEGMENTS) + ["vdrv_dc"])
    return edges.slowest_edge(time, traces, optics.read_description(stim))


@pytest.mark.parametrize("slow", ["seg_a_msb", "seg_b_lsb"])
@pytest.mark.parametrize("kind", ["rises", "falls"])
def test_slowest_edge_found_in_either_direction(tmp_path, slow, kind):
    times = {name: 40e-12 for name in optics.SEGMENTS}
    times[slow] = 95e-12
    assert lanes_of(tmp_path, **{kind: times}) == pytest.approx(95, abs=1)


def test_slowest_edge_of_equal_lanes(tmp_path):
    assert lanes_of(tmp_path) == pytest.approx(40, abs=1)


def test_half_swing_segment_fails_slowest_edge(tmp_path):
    with pytest.raises(optics.WaveformError):
        lanes_of(tmp_path, swings={"seg_b_msb": 0.5})


# PAM-8

# every bit of the three has its own sequence
WAKE8 = [0, 7, 2, 5, 4, 3, 6, 1] * 22
SEGMENTS8 = optics.segment_names(3)


def power_down8(raw):
    return optics.read_raw(raw, list(SEGMENTS8) + ["vdrv", "vdrv_dc", "pd", "i(vvdd)", "i(vvdrv)"])


@pytest.mark.parametrize("wake_at", [36e-9, 52e-9])
def test_pam8_power_down_known(tmp_path, wake_at):
    raw, stim = power_down_run(tmp_path, wake_at, 7e-6, width=3, symbols=WAKE8)
    idle, wake = edges.power_down(*power_down8(raw), optics.read_description(stim))
    assert idle == pytest.approx(7, rel=1e-3)
    assert wake_at * 1e9 - 30 < wake < wake_at * 1e9 - 30 + 0.8


@pytest.mark.parametrize("late", ["seg_b_mid", "seg_a_lsb", "seg_a_msb"])
def test_pam8_wake_waits_for_the_last_segment(tmp_path, late):
    raw, stim = power_down_run(tmp_path, 36e-9, 4e-6, width=3, symbols=WAKE8, late={late: 52e-9})
    _, wake = edges.power_down(*power_down8(raw), optics.read_description(stim))
    # a segment held at 0 V already agrees with every 0 its bit asks for, so the last miss can be
    # up to a symbol before the segment wakes
    assert 22 - 0.4 < wake < 22 + 0.8


def test_pam8_power_down_command(tmp_path, capsys):
    raw, stim = power_down_run(tmp_path, 44e-9, 9e-6, width=3, symbols=WAKE8)
    assert edges.main(["pd", str(raw), "--stim", str(stim)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["idle_ua", "wake_ns"]
    assert float(printed["idle_ua"]) == pytest.approx(9, rel=1e-3)
    assert 14 < float(printed["wake_ns"]) < 14.8


@pytest.mark.parametrize("stuck", ["seg_b_mid", "seg_a_mid"])
def test_pam8_segment_that_never_wakes_fails(tmp_path, stuck, capsys):
    raw, stim = power_down_run(tmp_path, 36e-9, 4e-6, width=3, symbols=WAKE8, late={stuck: 1.0})
    assert edges.main(["pd", str(raw), "--stim", str(stim)]) == 1
    assert "edges:" in capsys.readouterr().err


def test_pam8_lane_following_another_bit_fails(tmp_path):
    # the mid segments carry the lsb bit: they switch at full swing but not as asked
    raw, stim = prbs_run(tmp_path, WAKE8, power=False, width=3, swap_lanes=("mid", "lsb"), name="swap")
    time, traces = optics.read_raw(raw, list(SEGMENTS8) + ["vdrv", "vdrv_dc"])
    good, _ = power_down_run(tmp_path, 36e-9, 4e-6, width=3, symbols=WAKE8)
    _, pd_traces = power_down8(good)
    for name in ("seg_a_mid", "seg_b_mid"):
        pd_traces[name] = traces[name]
    with pytest.raises(optics.WaveformError):
        edges.power_down(time, pd_traces, optics.read_description(stim))


@pytest.mark.parametrize("command", ["skew", "lanes"])
def test_other_edge_figures_refuse_pam8(tmp_path, command, capsys):
    raw, stim = prbs_run(tmp_path, [0, 7, 2, 5] * 4, power=False, width=3)
    assert edges.main([command, str(raw), "--stim", str(stim)]) == 1
    assert "PAM-4 runs only" in capsys.readouterr().err


def test_ripple_refuses_pam8(tmp_path, capsys):
    raw, stim = prbs_run(tmp_path, [0, 7] * 24, power=False, width=3)
    assert edges.main(["ripple", str(raw), str(raw), "--stim", str(stim)]) == 1
    assert "PAM-4 runs only" in capsys.readouterr().err


# idle state and rail-off current

def idle_traces(time, levels, rail=1.8, power_w=8e-3, vdd=1.8):
    traces = {name: np.full_like(time, level) for name, level in levels.items()}
    traces["vdrv"] = np.full_like(time, rail)
    traces["vdd_src"] = np.full_like(time, vdd)
    traces["vdrv_src"] = np.full_like(time, rail)
    traces["i(vvdd)"] = np.full_like(time, -power_w / vdd)
    traces["i(vvdrv)"] = np.zeros_like(time)
    return traces


def test_idle_power_and_rest_levels_known():
    time = np.linspace(0, 40e-9, 4001)
    levels = {"seg_a_msb": 0.0, "seg_a_lsb": 0.09, "seg_b_msb": 1.8, "seg_b_lsb": 1.62}
    power, distance = edges.idle_state(time, idle_traces(time, levels))
    assert power == pytest.approx(8.0, rel=1e-6)
    assert distance == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.2, 0.9), (0.9, 0.2)])
def test_idle_takes_the_segment_furthest_from_a_rail(first, second):
    time = np.linspace(0, 40e-9, 4001)
    levels = {"seg_a_msb": first, "seg_a_lsb": 0.0, "seg_b_msb": second, "seg_b_lsb": 1.8}
    assert edges.idle_state(time, idle_traces(time, levels))[1] == pytest.approx(50.0, rel=1e-6)


def test_idle_too_short_fails():
    time = np.linspace(0, 12e-9, 1201)
    levels = {name: 0.0 for name in optics.SEGMENTS}
    with pytest.raises(optics.WaveformError, match="shorter than one ripple period"):
        edges.idle_state(time, idle_traces(time, levels))


def rail_off_run(vdd_amps, vdrv_amps):
    time = np.linspace(0, 20e-9, 2001)
    return time, {"i(vvdd)": np.full_like(time, vdd_amps), "i(vvdrv)": np.full_like(time, vdrv_amps)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rail_off_takes_the_worst_run(order):
    runs = [rail_off_run(-2e-6, 0.0), rail_off_run(1e-6, -4e-6)]
    assert edges.rail_off([runs[index] for index in order]) == pytest.approx(5.0)


def test_rail_off_command_reads_both_runs(tmp_path, capsys):
    paths = []
    for name, amps in (("vdrv", -3e-6), ("vdd", -1e-9)):
        time, traces = rail_off_run(amps, 0.0)
        paths.append(tmp_path / f"railoff_{name}.raw")
        write_raw(paths[-1], time, traces)
    assert edges.main(["railoff", *map(str, paths)]) == 0
    assert capsys.readouterr().out == "current_ua = 3\n"


def test_rail_off_missing_run_fails(tmp_path, capsys):
    assert edges.main(["railoff", str(tmp_path / "railoff_vdd.raw")]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_idle_of_a_pam8_run_reads_six_segments(tmp_path, capsys):
    time = np.linspace(0, 40e-9, 4001)
    levels = {name: 0.0 for name in optics.segment_names(3)}
    levels["seg_b_mid"] = 0.36
    path = tmp_path / "idle8.raw"
    write_raw(path, time, idle_traces(time, levels))
    assert edges.main(["idle", str(path), "--bits", "3"]) == 0
    assert "rail_pct = 20\n" in capsys.readouterr().out


@pytest.mark.parametrize("rise, fall, expected", [(88e-12, 40e-12, 40.0), (40e-12, 88e-12, -40.0)])
def test_rise_minus_fall_delay_keeps_its_sign(tmp_path, rise, fall, expected):
    raw, stim = prbs_run(tmp_path, SKEW_PATTERN, power=False, rises={name: rise for name in optics.SEGMENTS},
                         falls={name: fall for name in optics.SEGMENTS})
    time, traces = optics.read_raw(raw, list(optics.SEGMENTS) + ["vdrv_dc"])
    assert edges.duty_cycle(time, traces, optics.read_description(stim)) == pytest.approx(expected, abs=1.5)


def test_rise_minus_fall_delay_takes_the_largest_segment(tmp_path):
    rises = {name: 60e-12 for name in optics.SEGMENTS}
    rises["seg_b_lsb"] = 84e-12
    raw, stim = prbs_run(tmp_path, SKEW_PATTERN, power=False, rises=rises,
                         falls={name: 60e-12 for name in optics.SEGMENTS})
    time, traces = optics.read_raw(raw, list(optics.SEGMENTS) + ["vdrv_dc"])
    assert edges.duty_cycle(time, traces, optics.read_description(stim)) == pytest.approx(20.0, abs=1.5)


def test_skew_command_prints_both_figures(tmp_path, capsys):
    raw, stim = prbs_run(tmp_path, SKEW_PATTERN, power=False)
    assert edges.main(["skew", str(raw), "--stim", str(stim)]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("skew_ps = ") and "\ndcd_ps = " in printed
    assert "\nskew_a_ps = " in printed and "\nskew_b_ps = " in printed


def test_skew_of_each_arm(tmp_path):
    delays = {name: 150e-12 for name in optics.SEGMENTS}
    delays["seg_b_lsb"] = 170e-12
    raw, stim = prbs_run(tmp_path, SKEW_PATTERN, power=False, delays=delays)
    time, traces = optics.read_raw(raw, list(optics.SEGMENTS) + ["vdrv_dc"])
    arms = edges.skew_by_arm(time, traces, optics.read_description(stim))
    assert arms["a"] == pytest.approx(0, abs=0.5) and arms["b"] == pytest.approx(20, abs=0.5)
