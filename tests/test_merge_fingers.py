# ------------------------------------------------------------------ test_merge_fingers.py
# Parallel fingers of an extracted netlist

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from merge_fingers import merge, number  # noqa: E402

NETLIST = """* cp, extracted by Magic
.subckt cp vdd out g
X0 out g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=12u l=1u pre_layout=0
X1 vdd g out vdd sg13_lv_pmos ad=5p pd=6u as=7p ps=8u w=12u l=1u pre_layout=0
X2 out g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=1u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=12u l=1u pre_layout=0
Cw0 out g 1.5e-15
.ends cp""".splitlines()


def devices(lines):
    return {line.split()[0]: dict(word.split("=") for word in line.split()[6:]) | {"nets": line.split()[1:5]}
            for line in lines if line.startswith("X")}


def test_fingers_either_way_round_become_one_device():
    found = devices(merge(NETLIST))

    assert set(found) == {"X0", "X2"}
    assert found["X0"]["m"] == "2"
    assert found["X0"]["nets"] == ["out", "g", "vdd", "vdd"]
    # X1's drain is vdd, so its ad joins the source side of X0
    assert number(found["X0"]["ad"]) == pytest.approx((1e-12 + 7e-12) / 2)
    assert number(found["X0"]["as"]) == pytest.approx((3e-12 + 5e-12) / 2)
    assert number(found["X0"]["pd"]) == pytest.approx((2e-6 + 8e-6) / 2)
    assert found["X2"]["m"] == "1"


def test_wiring_and_subcircuit_lines_are_kept():
    lines = merge(NETLIST)

    assert "Cw0 out g 1.5e-15" in lines
    assert lines[1].startswith(".subckt") and lines[-1] == ".ends cp"


def test_shorted_dummy_is_dropped():
    assert "X3" not in devices(merge(NETLIST))


@pytest.mark.parametrize("lines", [[".subckt cp a b", "Cw0 a b 1f", ".ends cp"],
                                   [".subckt cp a b", "X0 a b c b sg13_lv_nmos ad=1x w=1u l=1u", ".ends cp"]])
def test_netlist_without_a_readable_transistor_fails(lines):
    with pytest.raises(ValueError):
        merge(lines)


def test_devices_that_already_carry_m_weigh_their_junctions_by_it():
    lines = [".subckt cp a g b",
             "X0 a g b b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=3",
             "X1 a g b b sg13_lv_nmos ad=5p pd=1u as=1p ps=1u w=1u l=1u",
             ".ends cp"]

    found = devices(merge(lines))

    assert found["X0"]["m"] == "4"
    assert number(found["X0"]["ad"]) == pytest.approx((3 * 1e-12 + 5e-12) / 4)
