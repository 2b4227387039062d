import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("reduce", os.path.join(ROOT, "layout", "reduce.py"))
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

FINGERS = [
    "X0 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.05p ps=0.5u w=1u l=1u pre_layout=0",
    # the second finger is drawn the other way round: its drain is the first one's source
    "X1 s g d vss sg13_lv_nmos ad=0.07p pd=0.7u as=0.03p ps=0.3u w=1u l=1u pre_layout=0",
]


def test_parallel_fingers_merge_with_their_areas():
    out, counts = reduce.reduce(FINGERS + ["Cw0 d s 1e-15", ".ends x"])
    assert counts == {"fingers": 2, "devices": 1, "dropped": 0}
    words = out[0].split()
    assert words[:6] == ["X0", "d", "g", "s", "vss", "sg13_lv_nmos"]
    sizes = dict(word.split("=") for word in words[6:])
    # drain d: 0.1p from X0 and X1's source side 0.03p; source s: 0.05p and 0.07p
    assert float(sizes["ad"]) == pytest.approx(0.065e-12)
    assert float(sizes["as"]) == pytest.approx(0.06e-12)
    assert float(sizes["pd"]) == pytest.approx(0.65e-6)
    assert float(sizes["ps"]) == pytest.approx(0.6e-6)
    assert sizes["m"] == "2" and sizes["w"] == "1u" and sizes["l"] == "1u"
    assert out[1:] == ["Cw0 d s 1e-15", ".ends x"]


@pytest.mark.parametrize("other", [
    "X1 s g2 d vss sg13_lv_nmos ad=0.07p pd=0.7u as=0.03p ps=0.3u w=1u l=1u pre_layout=0",  # gate
    "X1 s g d vss sg13_lv_nmos ad=0.07p pd=0.7u as=0.03p ps=0.3u w=2u l=1u pre_layout=0",   # width
    "X1 s g d vss sg13_lv_pmos ad=0.07p pd=0.7u as=0.03p ps=0.3u w=1u l=1u pre_layout=0",   # model
])
def test_devices_that_differ_stay_apart(other):
    out, counts = reduce.reduce([FINGERS[0], other])
    assert counts["devices"] == 2 and len(out) == 2


def test_shorted_dummies_are_dropped_and_others_kept():
    lines = ["X0 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0",
             "X1 vss vss cap_cmim l=4.86u w=4.86u",
             "X2 a b cap_cmim l=8u w=8u",
             "X3 vss vss vss rppd l=10u w=0.5u b=0",
             "X4 a b vss rppd l=10u w=0.5u b=0",
             # ends joined but the substrate terminal elsewhere: kept, since it is not wholly shorted
             "X5 a a vss rppd l=10u w=0.5u b=0"]
    out, counts = reduce.reduce(lines)
    assert counts["dropped"] == 3
    assert out == [lines[2], lines[4], lines[5]]


def test_a_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        reduce.reduce(["X0 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.05p ps=0.5u w=1u l=1u m=2"])
