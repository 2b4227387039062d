"""Model bench: block simulations at the corner set the real-number model's parameters, the
model runs a -6 dBFS sine and the +0.25 FS density record, and the transistor modulator runs
the same density record."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from . import noise, top
from .density import sinc2_density
from .spectrum import LENGTH, bits_to_levels, sndr_db
from .table import MeasureError, read_columns, read_table, run, supply_from_env

ROOT = os.getcwd()
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

OSR = 64
TONE_BIN = 127              # 6.2 kHz, so the third harmonic (18.6 kHz) lies in band
AMPLITUDE = 0.25            # -6 dBFS
WARMUP = 1024
DC_LEVEL = 0.125            # +0.25 FS
DENSITY_CYCLES = 256
NOISE_SEED = 1
GRID = 401
SWING_DBFS6 = (0.34, 0.26)  # y1 and y2 peaks at -6 dBFS, V differential
SETTLE_STEPS = (0.25, 0.5, 0.75)

# Added to the noise deck. ota1's offset comes from its clocked run, as in int1_offset: v
# alternates, so y1 gains a1 times the input offset a cycle, and the six cycles from cycles 2
# and 3 to 8 and 9 give 3 vos in the sum. Then both OTAs are frozen in p2, as in the noise
# estimate, and their summing nodes swept for the gain against swing.
BLOCK_CONTROL = """
setplot tran1
let y1 = v(outp) - v(outn)
meas tran y_2 find y1 at = 769n
meas tran y_3 find y1 at = 1081.5n
meas tran y_8 find y1 at = 2644n
meas tran y_9 find y1 at = 2956.5n
let vos_mv = 1000 * (y_8 + y_9 - y_2 - y_3) / 3
echo "vos_mv = $&vos_mv"
alterparam mode = 1
reset
dc vsweep1 -20m 20m 0.05m
let swing1 = v(outp) - v(outn)
wrdata gain1.txt swing1
dc vsweep2 -20m 20m 0.05m
let swing2 = v(y2p) - v(y2n)
wrdata gain2.txt swing2
"""


# Decks

def expand(path):
    """The deck's lines with every $ROOT include in place."""
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
                lines += expand(words[1].replace("$ROOT", ROOT, 1))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def subcircuits(lines):
    return {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}


def drop_subcircuits(lines, names):
    kept, skipping = [], False
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt") and line.split()[1].lower() in names:
            skipping = True
        elif skipping and lowered.startswith(".ends"):
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    return kept


def kit_cells(lines, known, kit_path):
    """Definitions of the kit cells that the deck instantiates and the netlist lacks."""
    wanted = set()
    for line in lines:
        if line[:1].lower() == "x":
            wanted.update(word.lower() for word in line.split() if word.lower().startswith("sg13g2_"))
    wanted -= known
    if not wanted:
        return []
    with open(kit_path) as handle:
        kit = handle.readlines()
    cells = []
    for name in sorted(wanted):
        start = next((i for i, line in enumerate(kit)
                      if line.lower().startswith(".subckt") and line.split()[1].lower() == name), None)
        if start is None:
            raise MeasureError(f"{kit_path}: no subcircuit {name}")
        end = next(i for i in range(start, len(kit)) if kit[i].lower().startswith(".ends"))
        cells += kit[start:end + 1]
    return cells


def compose(deck, header, netlist, kit_path, extra_control="", params=None):
    """A runnable deck: the corner's header and cells, the deck's own levels with some of its
    .param values replaced, and extra control lines ahead of its .endc."""
    lines = expand(deck)
    with open(netlist) as handle:
        known = subcircuits(handle.readlines())
    body = drop_subcircuits(lines[1:], known)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
        found = [i for i, line in enumerate(body) if pattern.match(line)]
        if len(found) != 1:
            raise MeasureError(f"{deck}: {len(found)} lines '.param {name} = ', one expected")
        body[found[0]] = f".param {name} = {value}\n"
    if extra_control:
        end = max((i for i, line in enumerate(body) if line.lower().startswith(".endc")), default=None)
        if end is None:
            raise MeasureError(f"{deck}: no .endc to put the extra control ahead of")
        body = body[:end] + [extra_control] + body[end:]
    head = [lines[0], f".include {header}\n", f".include {netlist}\n"]
    return "".join(head + kit_cells(body, known, kit_path) + body)


def simulate(name, text, folder):
    """Run a deck in its own folder and return that folder and the log."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(work, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(os.path.join(work, "run.log")) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {work}/run.log")
    return work, text


def printed(log, name, deck):
    """The last 'name = number' line of a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if not found:
        raise MeasureError(f"{deck}: '{name} = number' was not printed")
    try:
        return float(found[-1])
    except ValueError as error:
        raise MeasureError(f"{deck}: unparsed {name} ({found[-1]})") from error


# Parameters

def error_table(sweep, output, grid=GRID):
    """From a DC sweep of an OTA's differential input, the summing-node voltage e that each
    output y needs, on an even grid of y over the swing reached, with its sign taken so that
    e rises with y (the loop's feedback always opposes it). Returns (y, e, offset), where
    offset is e at zero output."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(sweep) < 10 or sweep.shape != output.shape:
        raise MeasureError("gain sweep has fewer than 10 points")
    sign = 1.0 if output[-1] > output[0] else -1.0
    order = np.argsort(sign * sweep)
    summing, swing = sign * sweep[order], output[order]

    # drop the points where the output no longer moves (saturation)
    keep = [0]
    for i in range(1, len(swing)):
        if swing[i] > swing[keep[-1]] + 1e-9:
            keep.append(i)
    summing, swing = summing[keep], swing[keep]
    if swing[0] >= 0 or swing[-1] <= 0:
        raise MeasureError("gain sweep does not cross zero output")

    offset = np.interp(0.0, swing, summing)
    y = np.linspace(swing[0], swing[-1], grid)
    return y, np.interp(y, swing, summing), offset


def gain_db(y, e, at):
    """Small-signal gain dy/de at output at."""
    slope = np.interp(at, y[1:-1], np.gradient(e, y)[1:-1])
    if slope <= 0:
        raise MeasureError(f"gain table does not rise at {at} V")
    return 20 * np.log10(1 / slope)


def worst_gain_db(y, e, swing):
    inside = (y >= -swing) & (y <= swing)
    if y[0] > -swing or y[-1] < swing:
        raise MeasureError(f"the OTA's output range {y[0]:.3f} to {y[-1]:.3f} V misses +-{swing} V")
    slope = np.gradient(e, y)[inside]
    return 20 * np.log10(1 / slope.max())


def settle_curve(errors_uv):
    """(bottom-plate step, output shortfall) in V, from the simulated steps, starting at 0."""
    if len(errors_uv) != len(SETTLE_STEPS):
        raise MeasureError("settling curve needs one error for each step")
    return [(0.0, 0.0)] + [(step, error * 1e-6) for step, error in zip(SETTLE_STEPS, errors_uv)]


def write_parameters(path, params, e1, e2, settle):
    with open(path, "w") as handle:
        handle.write(f"# model parameters at {os.environ.get('SIGNOFF_CORNER', 'one corner')}, "
                     "written by measure/model.py from this run's block simulations\n")
        for name in ("ota1_offset", "ota2_offset", "cmp_offset", "noise_sigma", "seed"):
            handle.write(f"{name} {params[name] + 0.0:.9g}\n")
        for name, (y, e) in (("e1", e1), ("e2", e2)):
            for yk, ek in zip(y, e):
                handle.write(f"{name} {yk:.9g} {ek:.9g}\n")
        for step, error in settle:
            handle.write(f"settle {step:.9g} {error:.9g}\n")


def read_bits(path, count):
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != count:
        raise MeasureError(f"{path}: {len(words)} decisions, {count} expected")
    if any(word not in ("0", "1") for word in words):
        raise MeasureError(f"{path}: a decision that is not 0 or 1")
    return np.array([int(word) for word in words])


# Runs

def blocks(header, netlist, kit_path, folder, temp):
    figures, params = {}, {"seed": NOISE_SEED}

    work, log = simulate("noise", compose("benches/noise.sp", header, netlist, kit_path,
                                          BLOCK_CONTROL), folder)
    estimate = noise.estimate(os.path.join(work, "cs1.txt"), os.path.join(work, "sense.txt"),
                              os.path.join(work, "caps.txt"), temp)
    figures["vn_uv"] = estimate["vn_uv"]
    params["noise_sigma"] = estimate["vn_uv"] * 1e-6 * np.sqrt(OSR)
    tables = []
    for index, swing in zip((1, 2), SWING_DBFS6):
        _, data = read_table(os.path.join(work, f"gain{index}.txt"), 2)
        y, e, offset = error_table(data[:, 0], data[:, 1])
        tables.append((y, e - offset))
        figures[f"ota{index}_gain_db"] = gain_db(y, e, 0.0)
        figures[f"ota{index}_gain_db_at_swing"] = worst_gain_db(y, e, swing)
        figures[f"ota{index}_swing_low_v"] = y[0]
        figures[f"ota{index}_swing_high_v"] = y[-1]
        if index == 2:
            params["ota2_offset"] = offset

    params["ota1_offset"] = printed(log, "vos_mv", "noise") * 1e-3

    _, log = simulate("ota1_settle", compose("benches/ota1_settle.sp", header, netlist, kit_path), folder)
    names = [f"settle_err_uv_at_{str(step).replace('.', 'p')}" for step in SETTLE_STEPS]
    settle = settle_curve([printed(log, name, "ota1_settle") for name in names])

    # The comparator decides high above its threshold, so the model's offset has its sign flipped.
    _, log = simulate("cmp", compose("benches/cmp.sp", header, netlist, kit_path,
                                     params={"offset_only": 1}), folder)
    params["cmp_offset"] = -printed(log, "run_offset_mv", "cmp") * 1e-3

    for name in ("ota1_offset", "ota2_offset", "cmp_offset"):
        figures[f"{name}_mv"] = params[name] * 1e3 + 0.0
    write_parameters(os.path.join(folder, "model.par"), params, tables[0], tables[1], settle)
    return figures


def compile_model(binary, root=None):
    sources = [os.path.join(root or ROOT, path) for path in ("rtl/dsm_model.sv", "benches/dsm_model_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog: {compiled.stderr.strip()}")


def run_model(binary, params, bits, cycles, *options):
    """Decisions of the compiled model over cycles, written to bits and read back."""
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+bits={bits}",
                             f"+cycles={cycles}", *options], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"model run {bits}: {(result.stdout + result.stderr).strip()}")
    return read_bits(bits, cycles)


def sine_options(amplitude=AMPLITUDE):
    """Testbench options of the coherent sine that the SNDR is measured on."""
    return [f"+warmup={WARMUP}", f"+bin={TONE_BIN}", f"+amplitude={amplitude}"]


def model(folder):
    binary, params = os.path.join(folder, "model.vvp"), os.path.join(folder, "model.par")
    compile_model(binary)
    sine = run_model(binary, params, os.path.join(folder, "sine.bits"), LENGTH, *sine_options())
    level = run_model(binary, params, os.path.join(folder, "dc.bits"), DENSITY_CYCLES,
                      f"+level={DC_LEVEL}")
    return {
        "sndr_db": sndr_db(bits_to_levels(sine), TONE_BIN),
        "model_density_sinc2": sinc2_density(level),
    }


def subcircuit_texts(text):
    """Each .subckt block of a netlist, by its lowered name."""
    found = re.findall(r"(?ims)^(\.subckt\s+(\S+).*?^\.ends\b[^\n]*)", text)
    return {name.lower(): body for body, name in found}


def same_run(top_folder, header, netlist):
    """Whether the top bench's run in top_folder simulated this corner's header and these cells,
    and ended: its deck holds the same header, its cells every subcircuit of ours unchanged, and
    its post step has read the record."""
    paths = [os.path.join(top_folder, name) for name in ("run.sp", "cells.spice", "post.log", "top.txt")]
    if not all(os.path.isfile(path) and os.path.getsize(path) > 0 for path in paths):
        return False
    with open(paths[0]) as handle:
        deck = handle.read().split("\n", 1)[-1]
    with open(header) as handle:
        ours = handle.read().split("\n", 1)[-1]
    if not ours.strip() or not deck.startswith(ours):
        return False
    with open(paths[1]) as handle:
        theirs = subcircuit_texts(handle.read())
    with open(netlist) as handle:
        wanted = subcircuit_texts(handle.read())
    return bool(wanted) and all(theirs.get(name) == body for name, body in wanted.items())


def transistors(header, netlist, kit_path, folder, vdd):
    """The transistor modulator's density on the +0.25 FS record. The deck is top's, so where the
    sign-off's top bench has already run it on this corner's header and these cells, in
    ../../top/CORNER beside this folder, its record is read; otherwise the deck runs here. Each
    whole-modulator run takes about half an hour on the extracted blocks."""
    shared = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(folder))), "top",
                          os.path.basename(os.path.abspath(folder)))
    if same_run(shared, header, netlist):
        record = os.path.join(shared, "top.txt")
        print(f"transistor record: the top bench's run in {shared}")
    else:
        work, _ = simulate("top", compose("benches/top.sp", header, netlist, kit_path), folder)
        record = os.path.join(work, "top.txt")
        print(f"transistor record: run here in {work}")
    data = read_columns(record, top.COLUMNS)
    figures = top.analyse_table(data, vdd)
    return {"transistor_density_sinc2": figures["density_sinc2"],
            "transistor_cal_cycles": figures["cal_cycles"]}


def agreement_pct(model_density, transistor_density):
    """100 |u_model - u_transistors|, with u = 2 d - 1 (u = +-1 at full scale)."""
    return 100 * abs((2 * model_density - 1) - (2 * transistor_density - 1))


def check(log_path, minimum=60.0):
    """The fault's own check: the SNDR that a blocks-only run printed, against the row."""
    with open(log_path) as handle:
        found = printed(handle.read(), "sndr_db", log_path)
    print(f"model SNDR {found:.2f} dB (at least {minimum:g} dB)")
    if found < minimum:
        print(f"model SNDR under {minimum:g} dB")
        sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true",
                        help="block simulations and the model, no transistor run")
    parser.add_argument("--check", metavar="LOG", help="check the SNDR of a blocks-only run's log")
    args = parser.parse_args()
    if args.check:
        check(args.check)
        return

    environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}")
                   for name in ("header", "netlist", "dir", "temp")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise MeasureError(f"SIGNOFF_{', SIGNOFF_'.join(name.upper() for name in missing)} not set")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    kit_path = os.path.join(pdk, KIT_CELLS)
    folder = environment["dir"]

    figures = blocks(environment["header"], environment["netlist"], kit_path, folder,
                     environment["temp"])
    figures.update(model(folder))
    if not args.blocks_only:
        figures.update(transistors(environment["header"], environment["netlist"], kit_path,
                                   folder, supply_from_env(None)))
        figures["agree_pct"] = agreement_pct(figures["model_density_sinc2"],
                                             figures["transistor_density_sinc2"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
