import math
import pathlib

import numpy as np
import pytest

from bedpam import optics
from bedpam.prbs import pattern
from waves import prbs_run, write_raw


def ideal_levels(msb_um, lsb_um, vdrv, msb_swing=1.0, lsb_swing=1.0):
    theta_m = math.pi * msb_um * 1e-4 * vdrv * msb_swing / 1.5
    theta_l = math.pi * lsb_um * 1e-4 * vdrv * lsb_swing / 1.5
    phases = (-theta_m - theta_l, -theta_m + theta_l, theta_m - theta_l, theta_m + theta_l)
    return [0.5 * (1 + math.sin(phase)) for phase in phases]


def figures(raw, stim, *extra):
    time, traces = optics.read_raw(raw, optics.traces_for())
    return optics.analyse(time, traces, optics.read_description(stim), *extra)


@pytest.fixture
def stream():
    symbols, preamble = pattern(7)
    return symbols, preamble


def test_rlm_formula_known_values():
    assert optics.rlm([0, 1, 2, 3]) == pytest.approx(1.0)
    # inner levels pulled in by a quarter step: ES1 = ES2 = 1/6
    assert optics.rlm([0, 1.25, 1.75, 3]) == pytest.approx(0.5)
    assert optics.rlm([0, 0.5, 2, 3]) == pytest.approx(optics.rlm([0, 1, 2.5, 3]))


def test_collapsed_eye_reads_zero():
    assert optics.rlm([0.5, 0.5, 0.5, 0.5]) == 0.0


def test_equal_spacing_lengths():
    msb, lsb = optics.equal_spacing_lengths(1500, 1.8)
    assert msb == pytest.approx(988, abs=1)
    assert lsb == pytest.approx(512, abs=1)


def test_ideal_levels_and_rlm(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream)
    result = figures(raw, stim)
    expected = ideal_levels(988, 512, 1.8)
    assert result["levels"] == pytest.approx(expected, abs=1e-6)
    assert result["rlm"] == pytest.approx(optics.rlm(expected), abs=1e-5)
    assert result["rlm"] > 0.99
    assert result["symbol_errors"] == 0
    assert result["swing_pct"] == pytest.approx(100, abs=0.01)


def test_other_lengths_lower_rlm(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream)
    result = figures(raw, stim, (980, 520))
    assert result["rlm"] == pytest.approx(optics.rlm(ideal_levels(980, 520, 1.8)), abs=1e-5)
    assert result["rlm"] == pytest.approx(0.966, abs=0.001)


def test_half_swing_lsb_moves_levels(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream, swings={"seg_a_lsb": 0.5, "seg_b_lsb": 0.5})
    result = figures(raw, stim)
    expected = ideal_levels(988, 512, 1.8, lsb_swing=0.5)
    assert result["levels"] == pytest.approx(expected, abs=1e-6)
    assert result["rlm"] < 0.7
    assert result["swing_pct"] == pytest.approx(50, abs=0.1)
    assert math.isnan(result["rise_ps"][1]) and math.isnan(result["fall_ps"][3])
    assert result["rise_ps"][0] == pytest.approx(40, abs=1.5)


def test_stuck_segment_reads_zero_swing(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream, swings={"seg_b_msb": 0.0})
    result = figures(raw, stim)
    assert result["swing_pct"] == pytest.approx(0, abs=0.1)


def test_swapped_lanes_give_errors(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream, swap_lanes=True)
    result = figures(raw, stim)
    assert result["symbol_errors"] > 20


def test_inverted_arms_give_errors(tmp_path, stream):
    symbols, preamble = stream
    raw, stim = prbs_run(tmp_path, 3 - symbols, preamble)
    # the description still says what was sent
    stim.write_text(stim.read_text().replace(str([int(s) for s in 3 - symbols]),
                                             str([int(s) for s in symbols])))
    result = figures(raw, stim)
    assert result["symbol_errors"] > 100


def test_eye_found_beyond_one_unit_interval(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream,
                         delays={name: 550e-12 for name in optics.SEGMENTS})
    result = figures(raw, stim)
    assert result["symbol_errors"] == 0
    # edges end 617 ps after each boundary and the next starts at 950 ps
    assert result["eye_delay_ps"] + 200 == pytest.approx(783, abs=15)


@pytest.mark.parametrize("slow", ["seg_a_msb", "seg_b_lsb"])
def test_rise_and_fall_known_and_worst_in_either_order(tmp_path, stream, slow):
    rises = {name: 30e-12 for name in optics.SEGMENTS}
    falls = {name: 50e-12 for name in optics.SEGMENTS}
    rises[slow] = 70e-12
    raw, stim = prbs_run(tmp_path, *stream, rises=rises, falls=falls)
    result = figures(raw, stim)
    order = list(optics.SEGMENTS)
    for index, name in enumerate(order):
        assert result["rise_ps"][index] == pytest.approx(rises[name] * 1e12, abs=1.5)
        assert result["fall_ps"][index] == pytest.approx(50, abs=1.5)
    assert max(result["rise_ps"]) == pytest.approx(70, abs=1.5)


def test_rise_and_fall_not_exchanged(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream,
                         rises={name: 60e-12 for name in optics.SEGMENTS},
                         falls={name: 25e-12 for name in optics.SEGMENTS})
    result = figures(raw, stim)
    assert min(result["rise_ps"]) > 55
    assert max(result["fall_ps"]) < 30


@pytest.mark.parametrize("late", ["seg_a_lsb", "seg_b_msb"])
def test_skew_known_in_either_arm(tmp_path, stream, late):
    delays = {name: 150e-12 for name in optics.SEGMENTS}
    delays[late] = 170e-12
    raw, stim = prbs_run(tmp_path, *stream, delays=delays)
    result = figures(raw, stim)
    assert result["skew_ps"] == pytest.approx(20, abs=1)


def test_pin_amplitude_and_power(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream)
    result = figures(raw, stim)
    assert result["vin_mv"] == pytest.approx(330, abs=1)
    assert result["power_mw"] == pytest.approx(1.8 * 2 + 1.8 * 1, rel=1e-3)


def test_command_prints_figures(tmp_path, stream, capsys):
    raw, stim = prbs_run(tmp_path, *stream)
    assert optics.main([str(raw), "--stim", str(stim), "--lengths", "980,520"]) == 0
    printed = capsys.readouterr().out
    assert "symbol_errors = 0" in printed
    assert printed.count("rise_ps = ") == 4
    line = next(line for line in printed.splitlines() if line.startswith("rlm = "))
    assert float(line.split("=")[1]) == pytest.approx(0.966, abs=0.001)


def test_truncated_raw_fails(tmp_path, stream, capsys):
    raw, stim = prbs_run(tmp_path, *stream)
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    assert optics.main([str(raw), "--stim", str(stim)]) != 0
    assert "optics:" in capsys.readouterr().err


def test_short_run_fails(tmp_path, stream, capsys):
    raw, stim = prbs_run(tmp_path, *stream)
    time, traces = optics.read_raw(raw, optics.traces_for())
    keep = time < 30e-9
    write_raw(raw, time[keep], {name: values[keep] for name, values in traces.items()})
    assert optics.main([str(raw), "--stim", str(stim)]) != 0


def test_garbled_raw_fails(tmp_path, stream, capsys):
    _, stim = prbs_run(tmp_path, *stream)
    garbled = str(pathlib.Path(__file__).parent / "cases" / "garbled_raw.txt")
    assert optics.main([garbled, "--stim", str(stim)]) != 0
    assert "optics:" in capsys.readouterr().err


def test_reversed_time_fails(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream)
    time, traces = optics.read_raw(raw, optics.traces_for())
    write_raw(raw, time[::-1].copy(), {name: values[::-1].copy() for name, values in traces.items()})
    with pytest.raises(optics.WaveformError):
        optics.read_raw(raw, optics.traces_for())


def test_missing_trace_and_file_fail(tmp_path, stream, capsys):
    raw, stim = prbs_run(tmp_path, *stream, power=False)
    assert optics.main([str(raw), "--stim", str(stim)]) != 0
    assert "no trace" in capsys.readouterr().err
    assert optics.main([str(tmp_path / "none.raw"), "--stim", str(stim)]) != 0


def test_bad_lengths_rejected(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream)
    with pytest.raises(SystemExit):
        optics.main([str(raw), "--stim", str(stim), "--lengths", "988"])


def test_arms_in_phase_give_errors(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream)
    time, traces = optics.read_raw(raw, optics.traces_for())
    traces["seg_b_msb"], traces["seg_b_lsb"] = traces["seg_a_msb"], traces["seg_a_lsb"]
    write_raw(raw, time, traces)
    result = figures(raw, stim)
    assert result["rlm"] == 0.0
    assert result["symbol_errors"] > 100
