import pytest

from strakel import model
from strakel.errors import StrakelError


def test_table1_rows():
    rows = model.rows(0b11100010, 0b11110101, 8)
    assert "".join(map(str, rows["LT"])) == "00010101"
    assert "".join(map(str, rows["Equal"])) == "11101000"
    assert "".join(map(str, rows["EQ"])) == "11110000"


@pytest.mark.parametrize("a, b, lt, eq, gt", [(5, 9, 1, 0, 0), (9, 5, 0, 0, 1), (7, 7, 0, 1, 0), (0, 255, 1, 0, 0)])
def test_compare_both_orders(a, b, lt, eq, gt):
    assert model.compare(a, b, 8) == {"lt": lt, "eq": eq, "gt": gt}


def test_look_behind_rows_agree_with_compare():
    for a in range(256):
        for b in range(256):
            assert model.look_behind(a, b, 8) == model.compare(a, b, 8)


@pytest.mark.parametrize("value, width", [(256, 8), (-1, 8), (0, 0)])
def test_out_of_range_fails(value, width):
    with pytest.raises(StrakelError):
        model.compare(value, 0, width)


@pytest.mark.parametrize("bits, message", [("1110001", "must have 8 bits"), ("111000101", "must have 8 bits"),
                                           ("1110001x", "only 0 and 1"), ("", "must have 8 bits")])
def test_bad_word_fails(bits, message):
    with pytest.raises(StrakelError, match=message):
        model.word(bits, 8, "A")
