"""Write doc/crossings.rst from the runs that crossings/run.py left in build/crossings/."""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
CONFIGS = ["signoff/dsm.limits.toml", "signoff/dsm.toml", "crossings/crossings.toml"]
ORDER = ["startup", "bias_leg", "bias_step", "int1_loop", "int2_loop", "cmp", "clkgen", "bootsw_sfdr", "noise", "headroom", "trim", "top"]
BLOCK = {"startup": "bias (drawn)", "bias_leg": "bias (drawn), legs from the schematic", "bias_step": "bias (drawn)",
         "int1_loop": "int1 (drawn)", "int2_loop": "int2 (drawn)", "cmp": "cmp (drawn)", "clkgen": "clkgen (drawn)",
         "bootsw_sfdr": "bootsw (drawn)", "noise": "int1, int2 (drawn)", "headroom": "int1, int2 (drawn)", "trim": "dsm",
         "top": "dsm"}

INTRODUCTION = """\
Each block's shortest bench, then the trim and top benches, were run once at every crossing of
process, supply and temperature, and at two crossings of the transistors against the passives,
outside CI and without mismatch. The crossings are the corners of crossings/crossings.toml.
signoff judges every figure against the same rows as at the three corners, the loop and start-up
rows at the crossing's own temperature, and the trim at a crossing against the 6 % of its locked
row. Every figure is from ngspice. Every analog block is drawn, and a run simulates the extracted
netlists of the blocks that its deck holds as they were drawn at the run's commit: the block
benches ran on the drawn blocks, while top and trim ran before the drawing, on the drawn int1 and
bootsw and the schematics of the other blocks (the Commit column tells them apart). signoff's
'on the schematic' refers to the kit cells and bench fixtures in a deck. A run that failed, or a row that was missed, is listed as it came out. Where a
run was repeated after a fix, the table holds the repeat with its commit, and doc/failures.rst
the first run. top and trim run the one simulator set of benches/modulator_cold_start.inc, which
was chosen on these runs and on the runs over mismatch in the last section.

The transistors are set against the passives twice. ff with the wcs resistors and capacitors runs
hot at 1.08 V, where the input pair has the least Vgs and headroom and the bias the largest sense
resistor. ss with the bcs passives runs cold at 1.08 V, where the slow mirror must reach the
largest target current.
"""


def rows_by_about():
    names = {}
    for config in CONFIGS:
        with open(ROOT / config, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                names[row.get("about", row["name"])] = row["name"]
    return names


def read_table(path):
    """signoff's spec/table.md as (about, limit, status) rows."""
    rows = []
    for line in path.read_text().splitlines()[2:]:
        # a row's words may hold an escaped pipe, as in \|Ibias * Rsense / Vref - 1\|
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) == 8:
            rows.append((cells[0], cells[1], cells[7]))
    return rows


def read_values(path):
    values = {}
    if path.exists():
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                values.setdefault(entry["row"], []).append(entry)
    return values


def figure(entries, crossing):
    """The values of a row, each with what its run swept beside the crossing."""
    words = []
    for entry in entries:
        number = float(entry["value"])
        extra = entry["where"].replace(crossing, "", 1).strip(" ,")
        text = f"{number:.4g} {entry['unit']}".strip()
        words.append(f"{text} ({extra})" if extra and not extra.startswith("temp=") else text)
    return ", ".join(words) if words else "no value"


def run_rows(folder, names):
    """Rows of one run: (crossing record, [(row, limit, value, status)])."""
    record = json.loads((folder / "run.json").read_text())
    table = folder / "spec" / "table.md"
    if not table.exists():
        lines = [line for line in (folder / "sim.log").read_text().splitlines() if line.strip()]
        return record, [("", "", "", "run failed: " + (lines[-1] if lines else f"exit {record['returncode']}"))]
    values = read_values(folder / "spec" / "values.csv")
    rows = []
    for about, limit, status in read_table(table):
        name = names.get(about, about)
        rows.append((name, limit, figure(values.get(name, []), record.get("name", "")), status))
    if not rows:
        rows.append(("", "", "", "no row was judged"))
    return record, rows


def list_table(header, widths, lines):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def crossing_text(record):
    passives = "typical" if record["res"] == "typ" else f"res {record['res']}, cap {record['cap']}"
    return record["process"], f"{record['vdd']:.2f} V", f"{record['temp']} C", passives


def mismatch_section(folder, names):
    """top at the three corners, nominal and over mismatch samples (crossings/run.py --mismatch)."""
    record, rows = run_rows(folder, names)
    values = read_values(folder / "spec" / "values.csv")
    lines = []
    for row, limit, _, status in rows:
        for entry in values.get(row, []) or [{"where": "", "value": "nan", "unit": ""}]:
            number = float(entry["value"])
            lines.append([entry["where"], row, limit, f"{number:.4g} {entry['unit']}".strip(), status])
    title = "top over mismatch"
    intro = (f"top at the three corners, nominal and over {record['samples']} mismatch samples at each, in one"
             f" signoff sim (commit {record['commit']}, {record['seconds']:.0f} s of wall time for all of its"
             " runs). The rows named top_mismatch are judged on the samples alone, the others on the nominal"
             " runs.")
    return [title, "-" * len(title), "", intro, ""] + list_table(["Run", "Row", "Limit", "Value", "Status"],
                                                                 [16, 20, 12, 12, 26], lines)


def main():
    if not OUT.is_dir():
        sys.exit(f"{OUT} holds no runs: run crossings/run.py first")
    names = rows_by_about()
    text = [".. Generated by crossings/report.py from the runs of crossings/run.py (make crossings).",
            "   Do not edit by hand.", "", "Crossings", "=========", "", INTRODUCTION]

    summary = []
    sections = []
    for bench in [name for name in ORDER if (OUT / name).is_dir()]:
        runs = [run_rows(folder, names) for folder in sorted((OUT / bench).iterdir()) if (folder / "run.json").exists()]
        if not runs:
            continue
        lines = []
        for record, rows in runs:
            missed = [row for row in rows if not row[3].startswith(("met", "measured"))]
            verdict = "met" if not missed else f"{len(missed)} of {len(rows)} rows not met"
            summary.append([bench, BLOCK[bench], *crossing_text(record), verdict, record["commit"],
                            f"{record['seconds']:.0f} s"])
            for row, limit, value, status in rows:
                lines.append([*crossing_text(record), row, limit, value, status])
        sections += [bench, "-" * len(bench), ""]
        sections += list_table(["Process", "Supply", "Temp", "Passives", "Row", "Limit", "Value", "Status"],
                               [6, 6, 6, 10, 16, 12, 18, 26], lines)

    mismatch = OUT / "top_mismatch"
    if (mismatch / "run.json").exists():
        sections += mismatch_section(mismatch, names)

    text += ["Runs", "----", "",
             "Each line is one run of one bench at one crossing, on one thread, with the commit that it ran"
             " and its wall time.", ""]
    text += list_table(["Bench", "Block", "Process", "Supply", "Temp", "Passives", "Result", "Commit", "Time"],
                       [10, 10, 6, 6, 6, 10, 18, 12, 6], summary)
    text += sections
    DOC.write_text("\n".join(text).rstrip() + "\n")
    print(f"wrote {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
