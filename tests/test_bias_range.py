import numpy as np
import pytest

from measure.bias_range import CODES, OFFSET, VREF, figures, read_record, search
from measure.table import MeasureError

# A known table: Ibias Rsense from 0.30 V at code 0 to 0.70 V at code 31 in equal steps, and the
# sense tap half a step below it, as the bias's vsense sits.
TOP = np.linspace(0.30, 0.70, CODES)
STEP = TOP[1] - TOP[0]
SENSE = TOP - STEP / 2


def brute(sense, offset):
    """The largest code whose sense level the comparator still calls low, on a rising table."""
    low = [code for code in range(CODES) if sense[code] + offset <= VREF]
    return max(low) if low else 0


@pytest.mark.parametrize("offset", [0.0, OFFSET, -OFFSET, 0.02, -0.02])
def test_search_ends_where_a_rising_table_crosses_vref(offset):
    assert search(SENSE, offset=offset) == brute(SENSE, offset)


def test_search_worked_by_hand():
    # top = 0.403 + 0.01 c and vsense 5 mV below it. With no offset the comparator calls vsense low
    # while 0.398 + 0.01 c <= 0.5, up to code 10; at +5 mV up to code 9 (0.493 V, -1.4 %); at -5 mV
    # up to code 10 (0.503 V, +0.6 %). The worse, code 9, is kept.
    top = 0.403 + 0.01 * np.arange(CODES)
    sense = top - 0.005
    assert search(sense) == 10
    assert search(sense, offset=OFFSET) == 9
    assert search(sense, offset=-OFFSET) == 10
    low, high, trimmed, code, steps = figures(top, sense)
    assert code == 9
    assert trimmed == pytest.approx(-1.4)
    assert low == pytest.approx(-19.4)
    assert high == pytest.approx(42.6)
    assert steps[0] == pytest.approx(100 * 0.01 / 0.403)


def test_search_stays_at_the_ends_of_the_range():
    assert search(np.full(CODES, 0.2)) == CODES - 1
    assert search(np.full(CODES, 0.8)) == 0


def test_a_short_table_fails():
    with pytest.raises(MeasureError):
        search(SENSE[:-1])


def write(tmp_path, rows):
    path = tmp_path / "bias_range.txt"
    path.write_text("code top vsense code4 code0\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")
    return str(path)


def rows(count=CODES, supply=1.2):
    codes = np.arange(count)
    return [(code, TOP[code], SENSE[code], supply * ((code >> 4) & 1), supply * (code & 1)) for code in codes]


def test_record_is_read(tmp_path):
    top, sense = read_record(write(tmp_path, rows()))
    assert top == pytest.approx(TOP, rel=1e-5)
    assert sense == pytest.approx(SENSE, rel=1e-5)


def test_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_record(write(tmp_path, rows(CODES - 1)))


def test_code_line_that_does_not_follow_the_count_fails(tmp_path):
    bad = rows()
    bad[3] = (3, TOP[3], SENSE[3], 0.0, 0.0)
    with pytest.raises(MeasureError):
        read_record(write(tmp_path, bad))
