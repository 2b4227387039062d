"""layout/latchup.py on the known cases of tests/cases/latchup/draw.py, whose answers are worked in
that file's docstring."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def klayout(script, **values):
    command = ["klayout", "-zz", "-r", str(ROOT / script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def cases(tmp_path):
    drawn = klayout("tests/cases/latchup/draw.py", out=tmp_path)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    return tmp_path / "far.gds", tmp_path / "near.gds"


def test_the_far_end_of_a_tall_active_is_out_of_reach(tmp_path):
    far, _ = cases(tmp_path)
    run = klayout("layout/latchup.py", gds=far)
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert lines[0].endswith("N+ actives in the p-well 1, substrate ties 1, parts more than 20 um from a tie 1")
    assert lines[1] == "  out of reach: (0.000, 19.500) to (0.300, 40.000), 6.150 um2"
    assert len(lines) == 2


def test_a_tie_beside_the_middle_brings_every_part_in_reach(tmp_path):
    _, near = cases(tmp_path)
    run = klayout("layout/latchup.py", gds=near)
    assert run.returncode == 0, run.stdout
    assert run.stdout.splitlines() == [f"latchup: {near}: N+ actives in the p-well 1, substrate ties 2, "
                                       "parts more than 20 um from a tie 0"]


def test_one_miss_among_several_files_fails_the_run(tmp_path):
    far, near = cases(tmp_path)
    run = klayout("layout/latchup.py", gds=f"{near} {far}")
    assert run.returncode == 1


def test_a_missing_file_fails(tmp_path):
    run = klayout("layout/latchup.py", gds=tmp_path / "nothere.gds")
    assert run.returncode == 1
    assert "cannot be read" in run.stdout


def test_no_file_fails():
    run = klayout("layout/latchup.py")
    assert run.returncode == 1
