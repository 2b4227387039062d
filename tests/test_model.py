import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import model
from measure.density import sinc2_density
from measure.spectrum import bits_to_levels, sndr_db
from measure.table import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def tanh_sweep(gain=150.0, saturation=0.8, offset=0.0, inverted=False, span=20e-3, points=801):
    sweep = np.linspace(-span, span, points)
    output = saturation * np.tanh(gain * (sweep - offset) / saturation)
    return sweep, -output if inverted else output


# Gain against swing

@pytest.mark.parametrize("inverted", [False, True])
def test_error_table_gain_and_offset(inverted):
    sweep, output = tanh_sweep(offset=1e-3, inverted=inverted)
    y, e, offset = model.error_table(sweep, output)
    assert abs(model.gain_db(y, e, 0.0) - 20 * np.log10(150)) < 0.05
    assert abs(offset - (-1e-3 if inverted else 1e-3)) < 1e-6
    assert np.all(np.diff(e) > 0)
    assert np.allclose(np.diff(y), y[1] - y[0])


def test_error_table_drops_saturation():
    sweep, output = tanh_sweep()
    output = np.clip(output, -0.6, 0.6)
    y, e, _ = model.error_table(sweep, output)
    assert y[0] == pytest.approx(-0.6) and y[-1] == pytest.approx(0.6)
    assert np.all(np.isfinite(e))


def test_gain_falls_with_swing():
    # tanh: dy/dvd = A (1 - (y / ysat)^2), so at y = 0.4 of 0.8 the gain is 3/4 of A
    sweep, output = tanh_sweep()
    y, e, _ = model.error_table(sweep, output)
    assert abs(model.gain_db(y, e, 0.4) - 20 * np.log10(150 * 0.75)) < 0.1


@pytest.mark.parametrize("flip", [False, True])
def test_worst_gain_found_on_either_side(flip):
    y = np.linspace(-0.8, 0.8, 401)
    slope = np.where(y < -0.2, 1 / 50, 1 / 100)
    if flip:
        slope = slope[::-1]
    e = np.concatenate([[0], np.cumsum(slope[1:] * np.diff(y))])
    assert abs(model.worst_gain_db(y, e, 0.34) - 20 * np.log10(50)) < 0.1


def test_worst_gain_needs_the_swing():
    y = np.linspace(-0.3, 0.3, 101)
    with pytest.raises(MeasureError, match="misses"):
        model.worst_gain_db(y, y / 100, 0.34)


def test_error_table_needs_zero_crossing_and_points():
    sweep, output = tanh_sweep()
    with pytest.raises(MeasureError, match="zero"):
        model.error_table(sweep, output + 2.0)
    with pytest.raises(MeasureError, match="points"):
        model.error_table(sweep[:5], output[:5])


def test_settle_curve():
    curve = model.settle_curve([20.0, 40.0, 80.0])
    assert curve[0] == (0.0, 0.0)
    assert curve[-1] == (0.75, pytest.approx(80e-6))
    with pytest.raises(MeasureError):
        model.settle_curve([20.0, 40.0])


def test_agreement():
    assert model.agreement_pct(0.625, 0.6) == pytest.approx(5.0)
    assert model.agreement_pct(0.6, 0.625) == pytest.approx(5.0)
    assert model.agreement_pct(0.625, 0.625) == 0


# Logs and records

def test_printed():
    log = "x = 1\nvos_mv = 0.75\nnoise\nvos_mv = 0.8\n"
    assert model.printed(log, "vos_mv", "deck") == 0.8
    with pytest.raises(MeasureError, match="not printed"):
        model.printed(log, "gain", "deck")
    with pytest.raises(MeasureError, match="unparsed"):
        model.printed("gain = high\n", "gain", "deck")


def test_read_bits(tmp_path):
    path = tmp_path / "bits"
    path.write_text("0\n1\n1\n")
    assert list(model.read_bits(path, 3)) == [0, 1, 1]
    with pytest.raises(MeasureError, match="expected"):
        model.read_bits(path, 4)
    path.write_text("0\nx\n1\n")
    with pytest.raises(MeasureError, match="not 0 or 1"):
        model.read_bits(path, 3)


def test_check(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text("sndr_db = 65.2\n")
    model.check(log)
    log.write_text("sndr_db = 58.9\n")
    with pytest.raises(SystemExit):
        model.check(log)
    assert "under 60 dB" in capsys.readouterr().out


# Decks

def test_compose(monkeypatch):
    monkeypatch.setattr(model, "ROOT", CASES)
    text = model.compose(os.path.join(CASES, "deck.sp"), "header.spice",
                         os.path.join(CASES, "cells.spice"), os.path.join(CASES, "kit.spice"),
                         extra_control="echo extra\n", params={"cycles": 300})
    lines = text.splitlines()
    assert lines[0] == "* test deck"
    assert lines[1:3] == [".include header.spice", f".include {os.path.join(CASES, 'cells.spice')}"]
    # the listed cell's own copy is dropped, the level above it kept
    assert ".subckt amp in out" not in text
    assert ".subckt level in out" in text
    # the kit cell that the netlist lacks is copied in
    assert ".subckt sg13g2_buf_1 X A VDD VSS" in text
    assert ".subckt sg13g2_inv_1" not in text
    assert ".param cycles = 300" in lines
    assert lines.index("echo extra") == lines.index(".endc") - 1
    assert "$ROOT" not in text


def test_compose_needs_its_param(monkeypatch):
    monkeypatch.setattr(model, "ROOT", CASES)
    with pytest.raises(MeasureError, match="one expected"):
        model.compose(os.path.join(CASES, "deck.sp"), "header.spice",
                      os.path.join(CASES, "cells.spice"), os.path.join(CASES, "kit.spice"),
                      params={"missing": 1})


# The model itself, against the loop's equations with a linear OTA

def write_linear(path, gain=100.0, ota1_offset=0.0, seed=True):
    y = np.linspace(-0.6, 0.6, 241)
    table = {"e1": y / gain, "e2": y / gain}
    params = {"ota1_offset": ota1_offset, "ota2_offset": 0.0, "cmp_offset": 0.0, "noise_sigma": 0.0}
    if seed:
        params["seed"] = 1
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value}\n")
        for name, values in table.items():
            for yk, ek in zip(y, values):
                handle.write(f"{name} {yk:.9g} {ek:.9g}\n")
        handle.write("settle 0 0\nsettle 1 0\n")


def equations(inputs, gain):
    """y1 += a1 (u - v), y2 += a2 (y1 - c v) with the charge that e = y / A keeps."""
    y1 = y2 = 0.0
    bits = []
    for u in inputs:
        v = 1.0 if y2 >= 0 else -1.0
        bits.append(v > 0)
        y1_next = (y1 * (1 + 1 / gain) + 0.25 * (u - 0.5 * v)) / (1 + 1.25 / gain)
        y2_next = (y2 * (1 + 1 / gain) + 0.5 * y1 - 0.125 * v) / (1 + 1.75 / gain)
        y1, y2 = y1_next, y2_next
    return np.array(bits, dtype=int)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not on the path")
    binary = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "rtl", "dsm_model.sv"),
                    os.path.join(ROOT, "benches", "dsm_model_tb.sv")], check=True)
    return binary


def run_model(binary, params, bits, *options):
    return subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+bits={bits}", *options],
                          capture_output=True, text=True)


def test_model_follows_the_equations(compiled, tmp_path):
    params, bits = tmp_path / "linear.par", tmp_path / "sine.bits"
    write_linear(params)
    result = run_model(compiled, params, bits, "+cycles=4096", "+warmup=64", "+bin=11",
                       "+amplitude=0.25")
    assert result.returncode == 0, result.stdout + result.stderr
    found = model.read_bits(bits, 4096)
    n = np.arange(-64, 4096)
    expected = equations(0.25 * np.sin(2 * np.pi * 11 * n / 4096), 100.0)[64:]
    assert np.array_equal(found, expected)


def test_model_sndr_and_density(compiled, tmp_path):
    params = tmp_path / "linear.par"
    write_linear(params)
    run_model(compiled, params, tmp_path / "sine.bits", "+cycles=65536", "+warmup=1024",
              f"+bin={model.TONE_BIN}", f"+amplitude={model.AMPLITUDE}")
    sine = model.read_bits(tmp_path / "sine.bits", 65536)
    # about 70 dB at -6 dBFS with 40 dB OTAs, from the same equations in numpy
    assert 68.5 < sndr_db(bits_to_levels(sine), model.TONE_BIN) < 71.0

    run_model(compiled, params, tmp_path / "dc.bits", "+cycles=256", f"+level={model.DC_LEVEL}")
    assert abs(sinc2_density(model.read_bits(tmp_path / "dc.bits", 256)) - 0.625) < 0.004


def test_model_offset_moves_the_density(compiled, tmp_path):
    # 25 mV of input offset is +0.05 FS, so the density rises by 0.025
    params = tmp_path / "offset.par"
    write_linear(params, ota1_offset=25e-3)
    run_model(compiled, params, tmp_path / "dc.bits", "+cycles=256", f"+level={model.DC_LEVEL}")
    assert abs(sinc2_density(model.read_bits(tmp_path / "dc.bits", 256)) - 0.65) < 0.004


def test_model_refuses_missing_parameter(compiled, tmp_path):
    params = tmp_path / "noseed.par"
    write_linear(params, seed=False)
    result = run_model(compiled, params, tmp_path / "x.bits", "+cycles=16")
    assert result.returncode != 0
    assert "lacks" in result.stdout + result.stderr


# The top bench's record, read in place of a second run of the same deck

def top_folder(root, header_body, cells):
    folder = root / "spec" / "top" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at typical\n" + header_body + ".include cells.spice\n.tran 1n 1u\n")
    (folder / "cells.spice").write_text("* The cells of bench top\n" + cells)
    (folder / "post.log").write_text("density_err = 0\n")
    (folder / "top.txt").write_text("time v(clk)\n0 0\n")
    return folder


CELL_A = ".subckt int1 a b\nX0 a b vss vss sg13_lv_nmos w=1u l=1u m=2\n.ends int1\n"
CELL_B = ".subckt cmp a b\nC0 a b 1f\n.ends cmp\n"
KIT = ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"
HEADER = ".option seed=1\n.temp 27\n.param vdd=1.2\n"


def own_files(tmp_path, header_body=HEADER, cells=CELL_A + CELL_B):
    (tmp_path / "header.spice").write_text("* typical\n" + header_body)
    (tmp_path / "model.spice").write_text("* The cells of bench model\n" + cells)
    return str(tmp_path / "header.spice"), str(tmp_path / "model.spice")


def test_same_run_found(tmp_path):
    folder = top_folder(tmp_path, HEADER, CELL_B + KIT + CELL_A)
    assert model.same_run(str(folder), *own_files(tmp_path))


@pytest.mark.parametrize("change", ["header", "cell", "missing_cell", "not_ended"])
def test_same_run_refused(tmp_path, change):
    folder = top_folder(tmp_path, HEADER, CELL_A + CELL_B)
    header, cells = HEADER, CELL_A + CELL_B
    if change == "header":
        header = HEADER.replace(".temp 27", ".temp 85")
    elif change == "cell":
        cells = CELL_A.replace("m=2", "m=3") + CELL_B
    elif change == "missing_cell":
        (folder / "cells.spice").write_text("* The cells of bench top\n" + CELL_A)
    else:
        (folder / "post.log").unlink()
    assert not model.same_run(str(folder), *own_files(tmp_path, header, cells))
