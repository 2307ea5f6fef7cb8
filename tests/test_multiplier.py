import pytest

from moorlc.multiplier import FingerError, finger_count


@pytest.mark.parametrize("line, count", [
    ("X1 D G S B sg13_lv_nmos w=2e-06 l=1.3e-07", 1),
    ("X1 D G S B sg13_lv_nmos w=2e-06 m=1", 1),
    ("X1 D G S B sg13_lv_nmos w=2e-06 m=38 rfmode=1", 38),
    ("X1 D G S B sg13_lv_nmos M=2", 2),
])
def test_fingers_are_the_m_of_a_line(line, count):
    assert finger_count(line.split(), "case") == count


@pytest.mark.parametrize("line", [
    "X1 D G S B sg13_lv_nmos m=0",
    "X1 D G S B sg13_lv_nmos m=-2",
    "X1 D G S B sg13_lv_nmos m=1.5",
    "X1 D G S B sg13_lv_nmos m=two",
    "X1 D G S B sg13_lv_nmos m=",
    "X1 D G S B sg13_lv_nmos m=2 m=2",
])
def test_an_m_that_is_no_count_fails(line):
    with pytest.raises(FingerError, match="case: m="):
        finger_count(line.split(), "case")
