import pytest

from layout.merge_fingers import NetlistError, merge, parse_mos

FINGERS = [
    ".subckt pair a b g vss",
    "X1 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0",
    "X2 b g a vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=0.13u pre_layout=0",
    "X3 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0",
    "X4 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=2u l=0.13u pre_layout=0",
    "C1 a vss 1f",
    ".ends",
]


def sizes(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_fingers_join_with_areas_at_their_nets():
    merged = merge(FINGERS)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 2
    joined = sizes(devices[0])
    assert devices[0].split()[1:5] == ["a", "g", "b", "vss"]
    assert joined["ng"] == "3"
    assert float(joined["w"]) == pytest.approx(3e-6)
    # the second finger has drain and source the other way round
    assert float(joined["ad"]) == pytest.approx(0.7e-12)
    assert float(joined["pd"]) == pytest.approx(7e-6)
    assert float(joined["as"]) == pytest.approx(0.3e-12)
    assert float(joined["ps"]) == pytest.approx(3e-6)
    assert sizes(devices[1])["ng"] == "1"
    assert "C1 a vss 1f" in merged and merged[-1] == ".ends"


def test_other_gate_or_length_stays_apart():
    lines = ["X1 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u",
             "X2 a h b vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u",
             "X3 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.5u"]
    assert len([line for line in merge(lines) if line.startswith("X")]) == 3


def test_garbled_device_fails():
    with pytest.raises(NetlistError):
        merge(["X1 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p w=1u l=0.13u"])
    with pytest.raises(NetlistError):
        parse_mos("X1 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u junk")
    with pytest.raises(NetlistError):
        merge(["X1 a g b vss sg13_lv_nmos ad=0.2q pd=2u as=0.1p ps=1u w=1u l=0.13u"])
