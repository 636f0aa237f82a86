import pytest

import merge_parallel
from merge_parallel import NetlistError

FINGERS = [
    ".subckt cell a b g vss",
    "X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0",
    "Cw0 a b 1e-15",
    "X2 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.45u pre_layout=0",
    "X5 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=6u ng=2 l=0.45u pre_layout=0",
    "X3 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0",
    "X4 a g b vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.45u pre_layout=0",
    ".ends cell",
]


def devices(lines):
    return [merge_parallel.parse_mos(line) for line in lines if merge_parallel.parse_mos(line)]


def test_fingers_in_either_orientation_add_up():
    merged = merge_parallel.merge(FINGERS)
    found = devices(merged)
    assert len(found) == 4
    name, drain, gate, source, bulk, model, parameters = found[0]
    assert (name, drain, source, model) == ("X1", "a", "b", "sg13_hv_nmos")
    # X2 is drawn with source and drain the other way round, so its as and ad swap
    assert parameters["w"] == pytest.approx(4e-6) and parameters["ng"] == 2
    assert parameters["ad"] == pytest.approx(1e-12 + 5e-12)
    assert parameters["as"] == pytest.approx(2e-12 + 3e-12)
    assert parameters["pd"] == pytest.approx(4e-6 + 10e-6)
    assert parameters["ps"] == pytest.approx(6e-6 + 8e-6)
    assert "Cw0 a b 1e-15" in merged and merged[0] == FINGERS[0] and merged[-1] == FINGERS[-1]


def test_other_finger_width_length_or_model_stays_apart():
    found = devices(merge_parallel.merge(FINGERS))
    assert [(d[0], d[5], d[6]["l"], d[6]["w"], d[6]["ng"]) for d in found[1:]] == [
        ("X5", "sg13_hv_nmos", "0.45u", pytest.approx(6e-6), 2), ("X3", "sg13_hv_nmos", "1u", pytest.approx(2e-6), 1),
        ("X4", "sg13_hv_pmos", "0.45u", pytest.approx(2e-6), 1)]


def test_numbers_with_their_scale():
    assert merge_parallel.number("6.08p") == pytest.approx(6.08e-12)
    assert merge_parallel.number("1.5meg") == pytest.approx(1.5e6)
    assert merge_parallel.number("2e-6") == pytest.approx(2e-6)
    with pytest.raises(NetlistError):
        merge_parallel.number("3x")


def test_garbled_or_missing_input_fails(tmp_path, capsys):
    with pytest.raises(NetlistError):
        merge_parallel.merge(FINGERS[:2] + ["+ w=2u"])
    with pytest.raises(NetlistError):
        merge_parallel.merge(["X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u l=0.45u"])
    with pytest.raises(NetlistError):
        merge_parallel.merge(["X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l"])
    assert merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_parallel.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
