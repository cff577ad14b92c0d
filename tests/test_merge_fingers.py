import pytest

from layout.merge_fingers import NetlistError, merge, number

FINGERS = [
    ".subckt pair vdd vss a b g",
    "X0 a g t vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
    "X1 t g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
    "X2 a g t vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
    "C0 a vss 1.5f",
    "X3 b vss vdd rppd l=3.6u w=2u b=0",
    ".ends pair",
]


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def values(line):
    return dict(item.split("=") for item in line.split()[6:])


# KNOWN ANSWERS

def test_three_fingers_become_one_device_with_their_sums():
    merged = merge(FINGERS)
    mos = [line for line in merged if "sg13_lv_nmos" in line]
    assert len(mos) == 1
    name, drain, gate, source, bulk = mos[0].split()[:5]
    assert (name, drain, gate, source, bulk) == ("X0", "a", "g", "t", "vss")
    found = values(mos[0])
    assert found["ng"] == "3" and number(found["w"]) == pytest.approx(6e-6, rel=1e-6, abs=0)
    # the flipped middle finger puts its as on a and its ad on t
    assert number(found["ad"]) == pytest.approx(0.38e-12 + 0.38e-12 + 0.38e-12, rel=1e-6, abs=0)
    assert number(found["as"]) == pytest.approx(0.68e-12 + 0.38e-12 + 0.68e-12, rel=1e-6, abs=0)
    assert number(found["pd"]) == pytest.approx((2.38 + 2.38 + 2.38) * 1e-6, rel=1e-6, abs=0)
    assert number(found["ps"]) == pytest.approx((4.68 + 2.38 + 4.68) * 1e-6, rel=1e-6, abs=0)
    assert found["l"] == "0.13u" and found["pre_layout"] == "0"


def test_areas_follow_their_net_when_the_first_finger_is_flipped():
    lines = [FINGERS[0], FINGERS[2], FINGERS[1], FINGERS[-1]]
    found = values(next(line for line in merge(lines) if "nmos" in line))
    assert merge(lines)[1].split()[1] == "t"
    assert number(found["ad"]) == pytest.approx(0.38e-12 + 0.68e-12, rel=1e-6, abs=0)
    assert number(found["as"]) == pytest.approx(0.38e-12 + 0.38e-12, rel=1e-6, abs=0)


def test_every_other_line_is_kept_in_place():
    merged = merge(FINGERS)
    assert merged[0] == FINGERS[0] and merged[-1] == FINGERS[-1]
    assert "C0 a vss 1.5f" in merged and any(line.startswith("X3 b vss vdd rppd") for line in merged)


# DEVICES THAT ARE NOT IN PARALLEL

@pytest.mark.parametrize("old, new", [("X1 t g a", "X1 t h a"), ("X1 t g a", "X1 u g a"), ("l=0.13u", "l=0.26u"),
                                      (" vss sg13", " vdd sg13"), ("sg13_lv_nmos", "sg13_lv_pmos")])
def test_a_finger_that_differs_stays_apart(old, new):
    lines = list(FINGERS)
    lines[2] = lines[2].replace(old, new)
    assert lines[2] != FINGERS[2]
    assert len([line for line in merge(lines) if "mos" in line]) == 2


# REFUSED INPUT

def test_a_device_without_its_areas_fails():
    with pytest.raises(NetlistError):
        merge([FINGERS[0], "X0 a g t vss sg13_lv_nmos w=2u l=0.13u", FINGERS[-1]])


def test_a_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        merge([FINGERS[0], FINGERS[1].replace("w=2u", "w=2q"), FINGERS[-1]])


def test_a_device_that_already_has_fingers_fails():
    with pytest.raises(NetlistError):
        merge([FINGERS[0], FINGERS[1] + " ng=2", FINGERS[-1]])


def test_a_continued_line_fails():
    with pytest.raises(NetlistError):
        merge([FINGERS[0], FINGERS[1].split(" w=")[0], "+ w=2u l=0.13u", FINGERS[-1]])
