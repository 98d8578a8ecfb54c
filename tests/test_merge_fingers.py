# ==============================================================================
# test_merge_fingers.py  Tests of the finger merge of the extracted rdac
# ==============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

NETLIST = """\
.subckt cell a b g h vss
X0 a g b vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=2u as=0.25p ps=1u w=4u l=0.13u pre_layout=0
X2 a h b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X4 a g b a sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=8u l=0.13u pre_layout=0
X5 a b vss rppd l=4.54u w=50u b=0
Cw0 a b 3.5e-17
.ends cell
"""


def devices(lines):
    found = {}
    for line in lines:
        parts = line.split()
        if parts and parts[0].startswith("X") and "sg13_lv" in line:
            values = dict(item.split("=") for item in parts[6:])
            found[parts[0]] = (parts[1:6], values)
    return found


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(NETLIST.splitlines()))
    terminals, values = merged["X0"]
    assert terminals == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert float(values["w"]) == pytest.approx(8e-6)
    assert values["ng"] == "2"
    assert "X1" not in merged


def test_junctions_follow_their_terminal_when_a_finger_is_flipped():
    merged = devices(merge_fingers.merge(NETLIST.splitlines()))
    values = merged["X0"][1]
    # X1 is drawn with a and b exchanged, so its as lands on a and its ad on b
    assert float(values["ad"]) == pytest.approx(1.36e-12 + 0.25e-12)
    assert float(values["as"]) == pytest.approx(0.76e-12 + 0.5e-12)
    assert float(values["pd"]) == pytest.approx(8.68e-6 + 1e-6)
    assert float(values["ps"]) == pytest.approx(4.38e-6 + 2e-6)


def test_other_gate_length_or_model_stays_apart():
    merged = devices(merge_fingers.merge(NETLIST.splitlines()))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    assert merged["X2"][1]["ng"] == "1"
    assert merged["X3"][1]["l"] == "0.26u"
    assert merged["X4"][0][3:] == ["a", "sg13_lv_pmos"]


def test_other_lines_are_kept_in_order():
    merged = merge_fingers.merge(NETLIST.splitlines())
    assert merged[0] == ".subckt cell a b g h vss"
    assert "X5 a b vss rppd l=4.54u w=50u b=0" in merged
    assert merged[-2:] == ["Cw0 a b 3.5e-17", ".ends cell"]


def test_garbled_values_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos ad=1.36q pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos ad=1p pd=8u as=1p ps=4u w=4u l=0.13u ng=2"])
    with pytest.raises(KeyError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos ad=1p pd=8u as=1p ps=4u l=0.13u"])
