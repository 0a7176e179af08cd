import pytest

from bedpam import merge

NETLIST = """* two fingers of one inverter, one of them written source first, and a dummy
.subckt inv in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=2 pd=7 as=0.25 ps=1.5 w=2 l=0.15
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4.5 l=0.18
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=0.15
X4 out in vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=0.3
C0 out vss 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xm")]


def test_parallel_fingers_merge_and_dummy_drops():
    text, before, after = merge.merge(NETLIST)
    assert (before, after) == (5, 3)
    nmos = [words for words in devices(text) if words[5].endswith("nfet_01v8") and "l=0.15" in words]
    assert len(nmos) == 1
    params = dict(word.split("=") for word in nmos[0][6:])
    assert float(params["w"]) == pytest.approx(4)
    # the second finger is written source first, so its as belongs with the first one's ad
    assert float(params["ad"]) == pytest.approx(0.75)
    assert float(params["as"]) == pytest.approx(3)
    assert float(params["pd"]) == pytest.approx(4.5)
    assert float(params["ps"]) == pytest.approx(13)


def test_other_length_stays_apart_and_capacitors_stay():
    text, _, _ = merge.merge(NETLIST)
    assert any("l=0.3" in " ".join(words) for words in devices(text))
    assert "C0 out vss 1.5e-15" in text


def test_garbled_device_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge(NETLIST.replace("w=4.5", "w=wide"))


def test_missing_geometry_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge(NETLIST.replace(" ps=5 w=4.5", " w=4.5"))


def test_truncated_netlist_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge(NETLIST.replace(".ends\n", ""))


def test_no_devices_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge(".subckt empty a b\nR1 a b 1k\n.ends\n")


@pytest.mark.parametrize("text, value", [("1.37348k", 1373.48), ("2.5u", 2.5e-6), ("3meg", 3e6), ("0.29", 0.29),
                                         ("4f", 4e-15), ("1e-3", 1e-3)])
def test_spice_numbers_with_suffixes(text, value):
    assert merge.number(text) == pytest.approx(value)


def test_suffixed_geometry_merges():
    netlist = NETLIST.replace("ps=6 w=2", "ps=0.006k w=2000m")
    text, before, after = merge.merge(netlist)
    nmos = [words for words in devices(text) if words[5].endswith("nfet_01v8") and "l=0.15" in words]
    params = dict(word.split("=") for word in nmos[0][6:])
    assert float(params["w"]) == pytest.approx(4)


def test_unreadable_suffix_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge(NETLIST.replace("ad=0.5", "ad=0.5x"))


def test_merged_device_keeps_its_finger_count():
    text, _, _ = merge.merge(NETLIST)
    nmos = [words for words in devices(text) if words[5].endswith("nfet_01v8") and "l=0.15" in words]
    params = dict(word.split("=") for word in nmos[0][6:])
    assert float(params["nf"]) == 2
    lone = [words for words in devices(text) if words[5].endswith("pfet_01v8")]
    assert dict(word.split("=") for word in lone[0][6:])["nf"] == "1"
