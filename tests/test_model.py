import math

import numpy as np
import pytest

from bedpam.deck import SimulationError
from bedpam.model import (calibrate, cpu_seconds, lane_input, lane_timing, lane_transfer, pole,
                          read_table, receiver_fit, timing_error)
from bedpam.optics import WaveformError

RAIL = 1.8
UNIT = 400e-12


def test_receiver_fit_known_tanh():
    pin = np.linspace(-0.5, 0.5, 201)
    out = 0.9 * np.tanh(4.0 * pin / 0.9)
    gain, limit = receiver_fit(pin, out)
    assert gain == pytest.approx(4.0, rel=0.01)
    assert limit == pytest.approx(0.9, rel=0.01)


def test_receiver_fit_needs_zero_and_limit():
    pin = np.linspace(0.01, 0.5, 50)
    with pytest.raises(WaveformError):
        receiver_fit(pin, np.tanh(pin))
    pin = np.linspace(-0.05, 0.05, 50)
    with pytest.raises(WaveformError):
        receiver_fit(pin, 0.9 * np.tanh(4.0 * pin / 0.9))


def test_pole_of_one_pole_response():
    frequency = np.logspace(7, 11, 161)
    for corner in (1.4e9, 3.1e9):
        magnitude = 4.0 / np.sqrt(1 + (frequency / corner) ** 2)
        assert pole(frequency, magnitude) == pytest.approx(corner, rel=0.02)


def test_pole_needs_a_fall():
    frequency = np.logspace(7, 9, 41)
    with pytest.raises(WaveformError):
        pole(frequency, np.full_like(frequency, 4.0))


def test_lane_transfer_offset_and_span():
    drive = np.linspace(-0.02, 0.02, 401)
    for offset, width in ((3e-3, 1e-3), (-2e-3, 2e-3)):
        out = RAIL / (1 + np.exp(-(drive - offset) / width))
        found, span = lane_transfer(drive, out, RAIL)
        assert found == pytest.approx(offset, abs=1e-4)
        assert span == pytest.approx(2 * math.log(9) * width, rel=0.02)


def test_lane_transfer_rejects_two_trips():
    drive = np.linspace(-0.02, 0.02, 401)
    out = RAIL * (np.abs(drive) < 0.01)
    with pytest.raises(WaveformError):
        lane_transfer(drive, out, RAIL)


def test_lane_input_swaps_arm_b():
    assert lane_input("a_msb") == ("rx_msb_p", "rx_msb_n")
    assert lane_input("b_lsb") == ("rx_lsb_n", "rx_lsb_p")


def ramp_wave(time, bits, start, delay, edge, low, high):
    """Straight-ramp NRZ whose 0-100% ramps start at each boundary plus delay."""
    values = np.full_like(time, low if bits[0] == 0 else high)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        begin = start + index * UNIT + delay[bits[index]]
        share = np.clip((time - begin) / edge[bits[index]], 0, 1)
        target = high if bits[index] else low
        values = np.where(time >= begin, values + (target - values) * share, values)
    return values


def lane_waves(up, down, rise, fall):
    time = np.arange(0, 12e-9, 1e-12)
    bits = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1]
    start = 1e-9
    drive = ramp_wave(time, bits, start, {0: -10e-12, 1: -10e-12}, {0: 20e-12, 1: 20e-12}, -0.3, 0.3)
    # a 0-100% ramp of t has a 20-80% time of 0.6 t, and reaches the half rail at 0.5 t
    out = ramp_wave(time, bits, start, {1: up - rise / 1.2, 0: down - fall / 1.2},
                    {1: rise / 0.6, 0: fall / 0.6}, 0.0, RAIL)
    return time, drive, out, start


def test_lane_timing_known_delays_both_orders():
    for up, down in ((450e-12, 480e-12), (480e-12, 450e-12)):
        time, drive, out, start = lane_waves(up, down, 40e-12, 60e-12)
        found = lane_timing(time, drive, out, RAIL, start + UNIT, UNIT)
        assert found["delay_up"] == pytest.approx(up, abs=1e-12)
        assert found["delay_down"] == pytest.approx(down, abs=1e-12)
        assert found["edge_up"] == pytest.approx(40e-12, abs=1e-12)
        assert found["edge_down"] == pytest.approx(60e-12, abs=1e-12)


def test_lane_timing_rejects_an_inverted_output():
    time, drive, out, start = lane_waves(450e-12, 450e-12, 40e-12, 40e-12)
    with pytest.raises(WaveformError):
        lane_timing(time, drive, RAIL - out, RAIL, start + UNIT, UNIT)


def test_lane_timing_rejects_a_stuck_output():
    time, drive, out, start = lane_waves(450e-12, 450e-12, 40e-12, 40e-12)
    with pytest.raises(WaveformError):
        lane_timing(time, drive, np.zeros_like(out), RAIL, start + UNIT, UNIT)


def test_calibrate_moves_towards_the_target():
    lane = {"offset": 0.0, "vlin": 1e-3, "tau": 100e-12, "shift": 0.0, "i_up": 8e-3, "i_down": 8e-3}
    target = {"delay_up": 500e-12, "delay_down": 480e-12, "edge_up": 40e-12, "edge_down": 30e-12}
    measured = {"delay_up": 460e-12, "delay_down": 460e-12, "edge_up": 80e-12, "edge_down": 15e-12}
    updated = calibrate(lane, target, measured)
    assert updated["i_up"] == pytest.approx(16e-3)
    assert updated["i_down"] == pytest.approx(4e-3)
    assert updated["tau"] > lane["tau"]
    assert updated["shift"] > 0
    delay, edge = timing_error(target, measured)
    assert delay == pytest.approx(40e-12)
    assert edge == pytest.approx(1.0)


def test_read_table_rejects_garbled_and_missing(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2 3 4\n5 6 x 8\n")
    with pytest.raises(SimulationError):
        read_table(path, ["a", "b"])
    with pytest.raises(SimulationError):
        read_table(tmp_path / "none.txt", ["a"])
    path.write_text("1 2 1 3\n2 4 2 5\n")
    columns = read_table(path, ["a", "b"])
    assert list(columns["b"]) == [3, 5]


def test_cpu_seconds_needs_the_report():
    assert cpu_seconds("Total analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(SimulationError):
        cpu_seconds("no report here")
