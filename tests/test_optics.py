import argparse
import json
import math
import pathlib
import re

import numpy as np
import pytest

from bedpam import deck, eye, optics
from bedpam.prbs import binary_bits, pattern
from matplotlib.image import imread
from waves import nrz, prbs_run, write_raw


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


def test_table_labels_known_levels(tmp_path, stream, capsys):
    raw, _ = prbs_run(tmp_path, *stream, name="ss_m40_pex", delays={"seg_a_lsb": 130e-12})
    assert optics.main([str(raw), "--table"]) == 0
    printed = capsys.readouterr().out
    assert printed.splitlines()[0].split() == ["run", str(raw)]
    assert re.search(r"^corner +ss, supplies not recorded, -40 C$", printed, re.M)
    assert re.search(r"^view +extracted core$", printed, re.M)
    assert re.search(r"^segment lengths +MSB 988 um, LSB 512 um$", printed, re.M)
    for symbol, level in enumerate(ideal_levels(988, 512, 1.8)):
        assert re.search(rf"^{symbol} +{level:.4f}$", printed, re.M)
    assert re.search(r"^RLM, ratio of level mismatch +0\.99", printed, re.M)
    assert re.search(r"^seg_b_lsb +40\.0 +40\.0$", printed, re.M)
    assert re.search(r"^skew between the bits of an arm \(ps\) +20\.0$", printed, re.M)
    assert re.search(r"^power from vdd and vdrv \(mW\) +5\.40$", printed, re.M)
    assert " = " not in printed


def test_table_names_the_recorded_corner(tmp_path, stream, capsys):
    raw, stim = prbs_run(tmp_path, *stream)
    deck.describe(stim, stim, dict(process="fs", vdd=1.62, vdrv=1.98, temp=100, res="nom", cap="nom", view="sch"))
    assert optics.main([str(raw), "--table"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^corner +fs, vdd 1\.62 V, vdrv 1\.98 V, 100 C$", printed, re.M)
    assert re.search(r"^view +schematic$", printed, re.M)


def test_eye_title_names_the_recorded_corner(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream)
    deck.describe(stim, stim, dict(process="fs", vdd=1.62, vdrv=1.98, temp=100, res="nom", cap="nom", view="sch"))
    assert "fs, vdd 1.62 V, vdrv 1.98 V, 100 C, schematic" in eye.default_title(raw, optics.read_description(stim))
    raw, stim = prbs_run(tmp_path, *stream, name="ss_m40_pex")
    assert eye.default_title(raw, optics.read_description(stim)) == "ss_m40_pex\nss, supplies not recorded, -40 C, extracted core"


def test_missing_raw_is_named_rather_than_its_description(tmp_path, capsys):
    raw = tmp_path / "tt_27_sch.raw"
    assert optics.main([str(raw), "--table"]) == 1
    error = capsys.readouterr().err
    assert f"{raw}: no such raw file" in error
    assert ".json" not in error
    assert eye.main([str(raw), "-o", str(tmp_path / "eye.png")]) == 1
    assert ".json" not in capsys.readouterr().err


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


# PAM-8

LENGTHS8 = (849, 428, 223)
SEGMENTS8 = optics.segment_names(3)

# the eight levels at 1.8 V, worked out from the intensity formula with every segment at full swing
LEVELS8_1V8 = [0.232087, 0.306513, 0.379798, 0.462713, 0.537287, 0.620202, 0.693487, 0.767913]


def ideal_levels8(vdrv, lengths=LENGTHS8, arm_a=(1, 1, 1), arm_b=(1, 1, 1)):
    levels = []
    for symbol in range(8):
        bits = ((symbol >> 2) & 1, (symbol >> 1) & 1, symbol & 1)
        phase = sum(math.pi * length * 1e-4 / 1.5 * vdrv * (bit * a - (1 - bit) * b)
                    for length, bit, a, b in zip(lengths, bits, arm_a, arm_b))
        levels.append(0.5 * (1 + math.sin(phase)))
    return levels


def figures8(raw, stim, lengths=LENGTHS8):
    time, traces = optics.read_raw(raw, optics.traces_for(True, 3))
    return optics.analyse(time, traces, optics.read_description(stim), lengths)


@pytest.fixture
def stream8():
    return pattern(7, width=3)


def test_segment_names():
    assert optics.SEGMENTS == ("seg_a_msb", "seg_a_lsb", "seg_b_msb", "seg_b_lsb")
    assert SEGMENTS8 == ("seg_a_msb", "seg_a_mid", "seg_a_lsb", "seg_b_msb", "seg_b_mid", "seg_b_lsb")
    lanes = optics.lane_bits([0, 2, 5, 7], 3)
    assert list(lanes["seg_a_mid"]) == [0, 1, 0, 1]
    assert list(lanes["seg_b_mid"]) == [1, 0, 1, 0]
    assert list(lanes["seg_a_lsb"]) == [0, 0, 1, 1]


def test_step_ratio_known_values():
    assert optics.step_ratio([0, 1, 2, 3, 4, 5, 6, 7]) == pytest.approx(1.0)
    # one step of 0.5 against a mean step of 1, first or last
    assert optics.step_ratio([0, 0.5, 2, 3, 4, 5, 6, 7]) == pytest.approx(0.5)
    assert optics.step_ratio([0, 1, 2, 3, 4, 5, 6.5, 7]) == pytest.approx(0.5)
    assert optics.step_ratio([0, 1, 2.5, 3]) == pytest.approx(0.5)
    assert optics.step_ratio([0, 2, 1, 3, 4, 5, 6, 7]) == pytest.approx(-1.0)


def test_step_ratio_of_collapsed_or_inverted_levels_reads_zero():
    assert optics.step_ratio([0.5] * 8) == 0.0
    assert optics.step_ratio([7, 6, 5, 4, 3, 2, 1, 0]) == 0.0


@pytest.mark.parametrize("vdrv, ratio", [(1.62, 0.957304), (1.8, 0.957394), (1.98, 0.957404)])
def test_ideal_pam8_levels_and_step_ratio(tmp_path, stream8, vdrv, ratio):
    raw, stim = prbs_run(tmp_path, *stream8, width=3, vdrv=vdrv)
    result = figures8(raw, stim)
    assert result["levels"] == pytest.approx(ideal_levels8(vdrv), abs=1e-6)
    if vdrv == 1.8:
        assert result["levels"] == pytest.approx(LEVELS8_1V8, abs=1e-6)
    assert result["step_ratio"] == pytest.approx(ratio, abs=2e-6)
    assert result["symbol_errors"] == 0
    assert result["swing_pct"] == pytest.approx(100, abs=0.01)
    assert "rlm" not in result


def test_short_msb_swing_lowers_step_ratio(tmp_path, stream8):
    raw, stim = prbs_run(tmp_path, *stream8, width=3, vdrv=1.62,
                         swings={"seg_a_msb": 0.99, "seg_b_msb": 0.99})
    result = figures8(raw, stim)
    assert result["levels"] == pytest.approx(ideal_levels8(1.62, arm_a=(0.99, 1, 1), arm_b=(0.99, 1, 1)),
                                             abs=1e-6)
    assert result["step_ratio"] == pytest.approx(0.9279, abs=2e-4)
    assert result["swing_pct"] == pytest.approx(99, abs=0.01)
    assert result["symbol_errors"] == 0


def test_half_swing_mid_closes_eyes(tmp_path, stream8):
    raw, stim = prbs_run(tmp_path, *stream8, width=3, swings={"seg_a_mid": 0.5, "seg_b_mid": 0.5})
    result = figures8(raw, stim)
    expected = ideal_levels8(1.8, arm_a=(1, 0.5, 1), arm_b=(1, 0.5, 1))
    assert result["levels"] == pytest.approx(expected, abs=1e-6)
    # levels 1 and 2 cross, 0.344297 over 0.341076
    assert result["step_ratio"] == pytest.approx(-0.0484, abs=5e-4)
    assert result["swing_pct"] == pytest.approx(50, abs=0.1)


def test_other_lengths_change_step_ratio(tmp_path, stream8):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    result = figures8(raw, stim, (850, 428, 222))
    assert result["step_ratio"] == pytest.approx(0.961935, abs=2e-6)


@pytest.mark.parametrize("pair, errors", [(("mid", "lsb"), 64), (("msb", "mid"), 32), (("msb", "lsb"), 96)])
def test_pam8_swapped_lanes_give_errors(tmp_path, stream8, pair, errors):
    # Symbols 1, 2, 5, 6 (mid and lsb), 2, 3, 4, 5 (msb and mid) or 1, 3, 4, 6 (msb and lsb) land
    # on each other's levels, and the thresholds come from the means of what was received. With
    # msb and mid swapped, 2 and 4 still fall between their neighbours, so only 3 and 5 count,
    # while with msb and lsb the misplaced means make 1 to 6 all wrong. Each symbol is sent 16 times.
    raw, stim = prbs_run(tmp_path, *stream8, width=3, swap_lanes=pair)
    result = figures8(raw, stim)
    assert result["symbol_errors"] == errors
    assert result["step_ratio"] < 0


@pytest.mark.parametrize("stuck, arms, ratio, errors", [
    ("seg_a_mid", ((1, 0, 1), (1, 1, 1)), -0.049670, 64),
    ("seg_b_lsb", ((1, 1, 1), (1, 1, 0)), 0.510114, 0),
])
def test_pam8_stuck_segment_fails(tmp_path, stream8, stuck, arms, ratio, errors):
    # a segment held at 0 V takes away its bit's phase for one value of the bit only
    raw, stim = prbs_run(tmp_path, *stream8, width=3, swings={stuck: 0.0})
    result = figures8(raw, stim)
    assert result["levels"] == pytest.approx(ideal_levels8(1.8, arm_a=arms[0], arm_b=arms[1]), abs=1e-6)
    assert result["swing_pct"] == pytest.approx(0, abs=0.1)
    assert result["step_ratio"] == pytest.approx(ratio, abs=1e-5)
    assert result["symbol_errors"] == errors
    assert math.isnan(result["rise_ps"][SEGMENTS8.index(stuck)])


def test_pam8_inverted_arms_give_errors(tmp_path, stream8):
    symbols, preamble = stream8
    raw, stim = prbs_run(tmp_path, 7 - symbols, preamble, width=3)
    stim.write_text(stim.read_text().replace(str([int(s) for s in 7 - symbols]),
                                             str([int(s) for s in symbols])))
    result = figures8(raw, stim)
    assert result["step_ratio"] == 0.0
    assert result["symbol_errors"] > 100


def test_pam8_eye_found_beyond_one_unit_interval(tmp_path, stream8):
    raw, stim = prbs_run(tmp_path, *stream8, width=3, delays={name: 550e-12 for name in SEGMENTS8})
    result = figures8(raw, stim)
    assert result["symbol_errors"] == 0
    assert result["eye_delay_ps"] + 200 == pytest.approx(783, abs=15)


@pytest.mark.parametrize("slow", ["seg_a_mid", "seg_b_lsb"])
def test_pam8_rise_and_fall_of_each_segment(tmp_path, stream8, slow):
    rises = {name: 30e-12 for name in SEGMENTS8}
    falls = {name: 50e-12 for name in SEGMENTS8}
    rises[slow] = 70e-12
    falls[slow] = 90e-12
    raw, stim = prbs_run(tmp_path, *stream8, width=3, rises=rises, falls=falls)
    result = figures8(raw, stim)
    assert len(result["rise_ps"]) == len(result["fall_ps"]) == 6
    for index, name in enumerate(SEGMENTS8):
        assert result["rise_ps"][index] == pytest.approx(rises[name] * 1e12, abs=1.5)
        assert result["fall_ps"][index] == pytest.approx(falls[name] * 1e12, abs=1.5)


@pytest.mark.parametrize("shifts, skew", [
    ({"seg_a_mid": 20e-12}, 20),
    ({"seg_b_lsb": 25e-12, "seg_b_msb": -10e-12}, 35),
    ({"seg_a_msb": 30e-12, "seg_b_mid": 12e-12}, 30),
    ({"seg_a_msb": 12e-12, "seg_b_mid": 30e-12}, 30),
])
def test_pam8_skew_is_the_largest_difference_within_an_arm(tmp_path, stream8, shifts, skew):
    delays = {name: 150e-12 + shifts.get(name, 0.0) for name in SEGMENTS8}
    raw, stim = prbs_run(tmp_path, *stream8, width=3, delays=delays)
    result = figures8(raw, stim)
    assert result["skew_ps"] == pytest.approx(skew, abs=1)
    assert len(result["jitter_pp_ps"]) == 6


@pytest.mark.parametrize("pins, smallest", [({"mid": 0.2}, 200), ({"msb": 0.25, "lsb": 0.18}, 180),
                                            ({"msb": 0.18, "lsb": 0.25}, 180)])
def test_pam8_pin_amplitude_is_the_smallest_pair(tmp_path, stream8, pins, smallest):
    raw, stim = prbs_run(tmp_path, *stream8, width=3, pin_swings=pins)
    result = figures8(raw, stim)
    assert result["vin_mv"] == pytest.approx(smallest, abs=1)
    assert result["power_mw"] == pytest.approx(1.8 * 2 + 1.8 * 1, rel=1e-3)


def test_pam8_command_prints_its_figures(tmp_path, stream8, capsys):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    assert optics.main([str(raw), "--stim", str(stim), "--lengths", "849,428,223"]) == 0
    printed = capsys.readouterr().out
    names = []
    for line in printed.splitlines():
        name = line.split(" = ")[0]
        if name not in names:
            names.append(name)
    assert names == ["levels", "step_ratio", "symbol_errors", "eye_opening", "eye_delay_ps", "swing_pct",
                     "rise_ps", "fall_ps", "skew_ps", "jitter_pp_ps", "preshoot_mv", "vin_mv", "power_mw"]
    assert printed.count("levels = ") == 8
    assert printed.count("rise_ps = ") == printed.count("fall_ps = ") == 6
    assert "symbol_errors = 0\n" in printed
    line = next(line for line in printed.splitlines() if line.startswith("step_ratio = "))
    assert float(line.split("=")[1]) == pytest.approx(0.9574, abs=1e-4)


def test_pam8_has_no_rlm(tmp_path, stream8, capsys):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    assert optics.main([str(raw), "--stim", str(stim), "--lengths", "849,428,223", "--only", "rlm"]) == 1
    assert "no figure rlm" in capsys.readouterr().err


def test_pam4_prints_step_ratio_beside_rlm(tmp_path, stream, capsys):
    raw, stim = prbs_run(tmp_path, *stream)
    assert optics.main([str(raw), "--stim", str(stim), "--only", "rlm,step_ratio"]) == 0
    printed = capsys.readouterr().out.splitlines()
    expected = ideal_levels(988, 512, 1.8)
    assert printed[0] == f"rlm = {optics.rlm(expected):.6g}"
    assert float(printed[1].split("=")[1]) == pytest.approx(0.999313, abs=1e-5)
    assert optics.main([str(raw), "--stim", str(stim), "--lengths", "980,520", "--only", "step_ratio"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(0.966066, abs=1e-5)


def test_explicit_two_bits_match_a_description_without_the_key(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream)
    before = figures(raw, stim)
    description = json.loads(stim.read_text())
    assert "bits" not in description
    stim.write_text(json.dumps(dict(description, bits=2)))
    assert figures(raw, stim) == before


@pytest.mark.parametrize("width, lengths", [(3, None), (3, "988,512"), (2, "849,428,223")])
def test_bits_disagreeing_with_lengths_fail(tmp_path, stream, stream8, capsys, width, lengths):
    raw, stim = prbs_run(tmp_path, *(stream8 if width == 3 else stream), width=width)
    arguments = [str(raw), "--stim", str(stim)] + (["--lengths", lengths] if lengths else [])
    assert optics.main(arguments) == 1
    error = capsys.readouterr().err
    assert f"carries {width} bits a symbol" in error and "--lengths" in error


def test_analyse_refuses_bits_disagreeing_with_lengths(tmp_path, stream8):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    time, traces = optics.read_raw(raw, optics.traces_for(True, 3))
    with pytest.raises(optics.WaveformError):
        optics.analyse(time, traces, optics.read_description(stim))


@pytest.mark.parametrize("change", [{"bits": 4}, {"bits": "3"}, {"symbols": [0, 8, 1]}, {"symbols": [0, -1]},
                                    {"symbols": 5}, {"symbols": [0, 1.5]}])
def test_bad_description_fails(tmp_path, stream8, capsys, change):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    stim.write_text(json.dumps(dict(json.loads(stim.read_text()), **change)))
    assert optics.main([str(raw), "--stim", str(stim), "--lengths", "849,428,223"]) == 1
    assert "optics:" in capsys.readouterr().err


def test_description_that_never_sends_a_level_fails(tmp_path, capsys):
    raw, stim = prbs_run(tmp_path, [0, 1, 2, 3, 4, 5, 6] * 6, width=3)
    assert optics.main([str(raw), "--stim", str(stim), "--lengths", "849,428,223"]) == 1
    assert "never sends symbol 7" in capsys.readouterr().err


def test_truncated_pam8_raw_fails(tmp_path, stream8, capsys):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    assert optics.main([str(raw), "--stim", str(stim), "--lengths", "849,428,223"]) == 1
    assert "optics:" in capsys.readouterr().err


def test_garbled_pam8_raw_fails(tmp_path, stream8, capsys):
    _, stim = prbs_run(tmp_path, *stream8, width=3)
    garbled = str(pathlib.Path(__file__).parent / "cases" / "garbled_pam8_raw.txt")
    assert optics.main([garbled, "--stim", str(stim), "--lengths", "849,428,223"]) == 1
    assert "optics:" in capsys.readouterr().err


def test_pam8_run_without_a_mid_segment_fails(tmp_path, stream8, capsys):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    time, traces = optics.read_raw(raw, optics.traces_for(True, 3))
    del traces["seg_b_mid"]
    write_raw(raw, time, traces)
    assert optics.main([str(raw), "--stim", str(stim), "--lengths", "849,428,223"]) == 1
    assert "no trace seg_b_mid" in capsys.readouterr().err


def test_short_pam8_run_fails(tmp_path, stream8):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    time, traces = optics.read_raw(raw, optics.traces_for(True, 3))
    keep = time < 40e-9
    write_raw(raw, time[keep], {name: values[keep] for name, values in traces.items()})
    assert optics.main([str(raw), "--stim", str(stim), "--lengths", "849,428,223"]) == 1


@pytest.mark.parametrize("text", ["849,428", "849,428,223,100", "849,0,223", "849,x,223"])
def test_length_lists(text):
    if text == "849,428":
        assert optics.parse_lengths(text) == (849.0, 428.0)
    else:
        with pytest.raises(argparse.ArgumentTypeError):
            optics.parse_lengths(text)
    assert optics.parse_lengths("849,428,223") == (849.0, 428.0, 223.0)


# eye diagrams

def test_pam8_eye_drawn_as_lines(tmp_path, stream8):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    output = tmp_path / "eye.png"
    assert eye.main([str(raw), "--stim", str(stim), "--lengths", "849,428,223", "-o", str(output)]) == 0
    assert imread(output).shape[:2] == (400, 600)


def test_eye_switches_to_density_for_long_runs(tmp_path, stream, monkeypatch):
    raw, stim = prbs_run(tmp_path, *stream)
    assert eye.plot(raw, stim, tmp_path / "lines.png") is False
    monkeypatch.setattr(eye, "DENSITY_SYMBOLS", 100)
    assert eye.plot(raw, stim, tmp_path / "density.png") is True
    assert imread(tmp_path / "density.png").shape[:2] == (400, 600)


def test_density_image_holds_the_eight_levels(tmp_path, stream8):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    time, traces = optics.read_raw(raw, list(SEGMENTS8))
    light = optics.intensity(traces, LENGTHS8)
    description = optics.read_description(stim)
    delay, _ = optics.eye_centre(time, light, description)
    centres = optics.counted(description)[1][:-1] + delay
    counts, bounds = eye.density_image(time, light, centres, description["unit"])
    assert counts.sum() == len(centres) * eye.POINTS_PER_TRACE
    assert bounds == ((-400.0, 400.0), (0.0, 1.0))

    # at the eye centre every sample sits on one of the eight levels
    middle = counts[counts.shape[0] // 2]
    rows = np.nonzero(middle)[0]
    height = 1.0 / counts.shape[1]
    assert sorted({int(level / height) for level in LEVELS8_1V8}) == list(rows)
    assert middle.sum() == pytest.approx(len(centres) * eye.POINTS_PER_TRACE / counts.shape[0], rel=0.1)


def test_eye_refuses_disagreeing_lengths(tmp_path, stream8, capsys):
    raw, stim = prbs_run(tmp_path, *stream8, width=3)
    assert eye.main([str(raw), "--stim", str(stim), "-o", str(tmp_path / "eye.png")]) == 1
    assert "eye:" in capsys.readouterr().err
    assert not (tmp_path / "eye.png").exists()


def test_density_image_of_a_prbs15_run():
    symbols, preamble = pattern(15)
    unit, start, step = 400e-12, 2e-9, 10e-12
    time = np.arange(0, start + (len(symbols) + 3) * unit, step)
    traces = {}
    for bit, name in zip(binary_bits(symbols), ("msb", "lsb")):
        traces[f"seg_a_{name}"] = nrz(time, bit, unit, start, 150e-12, 66e-12, 66e-12, 0.0, 1.8)
        traces[f"seg_b_{name}"] = 1.8 - traces[f"seg_a_{name}"]
    light = optics.intensity(traces)
    # eye centres, 150 ps of delay and half the ramp after the symbol centres
    centres = start + (np.arange(preamble, len(symbols) - 1) + 0.5) * unit + 183e-12
    counts, _ = eye.density_image(time, light, centres, unit)
    assert counts.sum() == 32766 * eye.POINTS_PER_TRACE
    middle = counts[counts.shape[0] // 2]
    levels = ideal_levels(988, 512, 1.8)
    assert list(np.nonzero(middle)[0]) == sorted(int(level * counts.shape[1]) for level in levels)


# pre-shoot ahead of an edge

def shoot_wave(dip, after=False):
    time = np.arange(0, 2e-9, 1e-12)
    values = np.where(time < 1e-9, 0.0, 1.8)
    at = 0.95e-9 if not after else 1.2e-9
    values = values - dip * np.exp(-((time - at) / 20e-12) ** 2) * (1 if not after else -1)
    return time, values, np.full_like(time, 1.8)


def test_preshoot_below_ground_before_a_rise():
    time, values, rail = shoot_wave(0.1)
    edges = {1: 1.0e-9}
    bits = np.array([0, 1])
    assert optics.preshoot(time, values, rail, edges, bits, 200e-12) == pytest.approx(0.1, rel=1e-3)


def test_preshoot_above_the_rail_before_a_fall():
    time, values, rail = shoot_wave(0.05)
    falling = 1.8 - values
    edges = {1: 1.0e-9}
    assert optics.preshoot(time, falling, rail, edges, np.array([1, 0]), 200e-12) == pytest.approx(0.05, rel=1e-3)


def test_overshoot_after_an_edge_is_not_preshoot():
    time, values, rail = shoot_wave(0.1, after=True)
    assert optics.preshoot(time, values, rail, {1: 1.0e-9}, np.array([0, 1]), 200e-12) == pytest.approx(0.0)


def test_clean_prbs_run_has_no_preshoot(tmp_path, stream):
    raw, stim = prbs_run(tmp_path, *stream)
    result = figures(raw, stim)
    assert result["preshoot_mv"] == pytest.approx([0.0] * 4, abs=1e-6)
