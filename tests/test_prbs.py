import json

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


# three bits a symbol

def test_gray_words_of_eight_symbols():
    words = [prbs.gray_word(symbol) for symbol in range(8)]
    assert words == [0b000, 0b001, 0b011, 0b010, 0b110, 0b111, 0b101, 0b100]
    assert [prbs.gray_index(word) for word in words] == list(range(8))
    # adjacent levels differ in exactly one bit of their words
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(words, words[1:]))


def test_gray_decoding_of_every_three_bit_word():
    bits = [0, 0, 0, 0, 0, 1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 0]
    assert list(prbs.gray_symbols(bits, 3)) == [0, 1, 2, 3, 4, 5, 6, 7]
    # first bit in time is the most significant bit of the word
    assert list(prbs.gray_symbols([1, 0, 0, 0, 0, 1], 3)) == [7, 1]
    msb, mid, lsb = prbs.binary_bits(range(8), 3)
    assert list(msb) == [0, 0, 0, 0, 1, 1, 1, 1]
    assert list(mid) == [0, 0, 1, 1, 0, 0, 1, 1]
    assert list(lsb) == [0, 1, 0, 1, 0, 1, 0, 1]


def test_two_bit_words_keep_the_pam4_map():
    assert [prbs.gray_word(symbol) for symbol in range(4)] == [0b00, 0b01, 0b11, 0b10]
    assert list(prbs.gray_symbols([0, 0, 0, 1, 1, 1, 1, 0], 2)) == [0, 1, 2, 3]


def test_gray_rejects_partial_three_bit_symbols():
    with pytest.raises(ValueError):
        prbs.gray_symbols([0, 1, 1, 0], 3)


def test_pam8_pattern_covers_every_symbol():
    symbols, preamble = prbs.pattern(7, width=3)
    assert preamble == 8
    assert len(symbols) == 135
    assert list(symbols[:8]) == list(symbols[-8:])
    counts = np.bincount(symbols[preamble:], minlength=8)
    assert list(counts) == [15] + [16] * 7
    # three PRBS periods of bits, taken in threes
    assert list(symbols[preamble:]) == list(prbs.gray_symbols(prbs.prbs(7, 381), 3))
    # words 000 000 100 000 110 from the bits 000000100000110
    assert list(symbols[preamble:preamble + 5]) == [0, 0, 7, 0, 4]


def pin_levels(line):
    values = [float(v) for v in line[line.index("(") + 1:-1].split()]
    return values[0::2], values[1::2]


def test_pam8_stimulus_pins_and_description(tmp_path):
    description = prbs.write_stimulus(tmp_path / "stim.inc", symbols=[0, 2, 7, 5, 1], width=3)
    lines = [line for line in (tmp_path / "stim.inc").read_text().splitlines() if line.startswith("vsrc_")]
    assert [line.split()[:2] for line in lines] == [
        [f"vsrc_{bit}_{side}", f"src_{bit}_{side}"] for bit in ("msb", "mid", "lsb") for side in "pn"]
    assert description["bits"] == 3
    assert json.loads((tmp_path / "stim.json").read_text())["bits"] == 3

    # mid is 0, 1, 1, 0, 0: one rise at boundary 1 and one fall at boundary 3
    times, levels = pin_levels(lines[2])
    assert levels == pytest.approx([1.2 - 0.0825, 1.2 - 0.0825, 1.2 + 0.0825, 1.2 + 0.0825, 1.2 - 0.0825])
    assert 0.5 * (times[1] + times[2]) == pytest.approx(2e-9 + 400e-12, rel=1e-4)
    assert 0.5 * (times[3] + times[4]) == pytest.approx(2e-9 + 3 * 400e-12, rel=1e-4)
    _, mid_n = pin_levels(lines[3])
    assert mid_n == pytest.approx([2.4 - level for level in levels])

    # msb is 0, 0, 1, 1, 0 and lsb is 0, 0, 1, 1, 1
    msb_times, msb = pin_levels(lines[0])
    lsb_times, lsb = pin_levels(lines[4])
    assert msb[0] < 1.2 < msb[2] and msb[-1] < 1.2
    assert 0.5 * (msb_times[1] + msb_times[2]) == pytest.approx(2e-9 + 2 * 400e-12, rel=1e-4)
    assert len(lsb) == 3 and lsb[-1] > 1.2


def test_pam4_description_says_two_bits(tmp_path):
    description = prbs.write_stimulus(tmp_path / "stim.inc", symbols=[0, 3])
    assert description["bits"] == 2
    text = (tmp_path / "stim.inc").read_text()
    assert "PAM-4" in text and text.count("vsrc_") == 4


def test_stimulus_rejects_symbols_beyond_the_width(tmp_path):
    with pytest.raises(ValueError):
        prbs.write_stimulus(tmp_path / "stim.inc", symbols=[0, 8], width=3)
    with pytest.raises(ValueError):
        prbs.write_stimulus(tmp_path / "stim.inc", symbols=[0, 4])


def test_command_writes_pam8_prbs(tmp_path):
    output = tmp_path / "prbs8.inc"
    assert prbs.main([str(output), "--bits", "3", "--order", "7", "--rate", "2.5e9"]) == 0
    description = json.loads(output.with_suffix(".json").read_text())
    assert description["bits"] == 3
    assert len(description["symbols"]) == 135 and description["preamble"] == 8
    assert description["stop"] == pytest.approx(2e-9 + 135 * 400e-12)
    assert "PAM-8" in output.read_text()


def test_command_symbol_range_follows_bits(tmp_path):
    output = tmp_path / "fixed.inc"
    assert prbs.main([str(output), "--bits", "3", "--symbols", "0,7,3,4"]) == 0
    assert json.loads(output.with_suffix(".json").read_text())["symbols"] == [0, 7, 3, 4]
    with pytest.raises(SystemExit):
        prbs.main([str(output), "--bits", "3", "--symbols", "0,8"])
    with pytest.raises(SystemExit):
        prbs.main([str(output), "--symbols", "0,4"])
    with pytest.raises(SystemExit):
        prbs.main([str(output), "--bits", "4"])


def test_table_holds_every_corner_of_every_pin(tmp_path):
    from bedpam.prbs import write_table
    pins = {"src_a": [(0.0, 1.0), (2e-9, 1.0), (3e-9, 2.0)],
            "src_b": [(0.0, 0.5), (1e-9, 0.5), (4e-9, 0.2)]}
    path = tmp_path / "table.txt"
    write_table(path, pins, 6e-9)
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines()]
    assert [row[0] for row in rows] == [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 6e-9]
    assert [row[1] for row in rows] == [1.0, 1.0, 1.0, 2.0, 2.0, 2.0]
    assert [row[2] for row in rows] == pytest.approx([0.5, 0.5, 0.4, 0.3, 0.2, 0.2])


def test_table_is_written_on_request(tmp_path):
    description = prbs.write_stimulus(tmp_path / "stream.inc", symbols=[0, 3, 1, 2], table=True)
    assert description["table_nodes"] == ["src_msb_p", "src_msb_n", "src_lsb_p", "src_lsb_n"]
    assert (tmp_path / "stream.txt").is_file()
    assert "table_nodes" not in prbs.write_stimulus(tmp_path / "plain.inc", symbols=[0, 3])


def test_table_refuses_a_floating_reference(tmp_path):
    with pytest.raises(ValueError):
        prbs.write_stimulus(tmp_path / "stream.inc", symbols=[0, 3], table=True, reference="rx_cm")
