import numpy as np
import pytest

from bedpam import prbs


def recurrence(order, tap, count):
    bits = [1] * order
    for _ in range(count):
        bits.append(bits[-order] ^ bits[-tap])
    return np.array(bits[order:], dtype=np.int8)


def test_prbs7_first_bits_and_period():
    bits = prbs.prbs(7, 300)
    assert "".join(map(str, bits[:14])) == "00000010000011"
    assert np.array_equal(bits, recurrence(7, 6, 300))
    assert np.array_equal(bits[:127], bits[127:254])
    assert not np.array_equal(bits[:63], bits[63:126])
    assert bits[:127].sum() == 64


def test_prbs15_period():
    bits = prbs.prbs(15, 2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384


def test_gray_map():
    assert list(prbs.gray_symbols([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]
    msb, lsb = prbs.binary_bits([0, 1, 2, 3])
    assert list(msb) == [0, 0, 1, 1]
    assert list(lsb) == [0, 1, 0, 1]


def test_gray_rejects_odd_bits():
    with pytest.raises(ValueError):
        prbs.gray_symbols([0, 1, 1])


def test_pattern_has_preamble_from_the_stream_end():
    symbols, preamble = prbs.pattern(7)
    assert preamble == 8
    assert len(symbols) == 135
    assert list(symbols[:8]) == list(symbols[-8:])
    assert set(symbols.tolist()) == {0, 1, 2, 3}


def test_stimulus_levels_and_edges(tmp_path):
    description = prbs.write_stimulus(tmp_path / "stim.inc", symbols=[0, 3, 3, 1, 2],
                                      rate=2.5e9, swing=0.33, edge=35e-12)
    text = (tmp_path / "stim.inc").read_text()
    lines = [line for line in text.splitlines() if line.startswith("vsrc_")]
    assert len(lines) == 4
    msb_p = lines[0]
    values = [float(v) for v in msb_p[msb_p.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert min(levels) == pytest.approx(1.2 - 0.0825)
    assert max(levels) == pytest.approx(1.2 + 0.0825)
    # first MSB rise is centred on the boundary of symbol 1 and spans 35 ps / 0.6
    assert times[2] - times[1] == pytest.approx(35e-12 / 0.6, rel=1e-3)
    assert 0.5 * (times[1] + times[2]) == pytest.approx(2e-9 + 400e-12, rel=1e-4)
    assert description["unit"] == pytest.approx(400e-12)


def test_stimulus_rejects_edges_longer_than_a_symbol():
    with pytest.raises(ValueError):
        prbs.ramp_points([0, 1], 50e-12, 0, 35e-12, 0, 1)
