import numpy as np
import pytest

from measure.table import MeasureError, crossings, read_table


def write(path, text):
    path.write_text(text)
    return path


def test_reads_header_and_rows(tmp_path):
    path = write(tmp_path / "a.txt", " time v(a) ia\n 0 1 2\n 1e-9 3 4\n")
    names, data = read_table(path, 3)
    assert names == ["time", "v(a)", "ia"]
    assert data[1, 1] == 3.0


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(a)\n 0 1\n 1 2\n",
        " time v(a) ia\n 0 1 2\n 1 x 4\n",
        " time v(a) ia\n 0 1 2\n 1 3\n",
        " time v(a) ia\n 1 1 2\n 0 3 4\n",
        " time v(a) ia\n 0 1 2\n 1 nan 4\n",
    ],
)
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path / "a.txt", text), 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt", 3)


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25, +1) == pytest.approx([0.25])
    assert crossings(time, signal, 0.25, -1) == pytest.approx([2.75])


def test_relative_names_are_taken_in_the_run_folder(tmp_path, monkeypatch):
    write(tmp_path / "a.txt", " time v(a) ia\n 0 1 2\n 1e-9 3 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names, _ = read_table("a.txt", 3)
    assert names[0] == "time"
