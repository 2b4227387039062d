"""Reduce Magic's extraction of a drawn cell for simulation.

    python3 layout/reduce.py build/extracted/int1.spice build/reduced/int1.spice

Reads a netlist that `signoff extract` wrote and writes the same circuit with two reductions,
the ones that LVS makes before it compares a layout with its schematic:

- Parallel fingers, the kit transistors of one model, one width and one length that share their
  gate, bulk and both channel ends, become one device with m = the number of fingers. The kit's
  mismatch draw scales with 1/sqrt(m w l), so one draw of the merged device has the spread of the
  fingers' average. ad, as, pd and ps are the fingers' totals on each channel end divided by m,
  since the kit multiplies them by m.
- Shorted dummies, a transistor, capacitor or resistor with all its terminals on one net, carry
  no current and are dropped.

Every wiring capacitor, resistor and tie is kept as Magic wrote it. Each whole-modulator run
simulates some 430 kit transistors one finger at a time, over half of them in the bias's triode
array and its dummies; the reduced netlists give the same waveforms in about 0.62 of the time on
an idle machine and 0.8 to 0.85 under CI's full load (doc/failures.rst, The whole modulator on the
extracted blocks).
"""
import re
import sys

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("cap_cmim", "rppd")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.lower())
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found[1]) * SCALE[found[2]]


def parameters(words):
    pairs = [word.split("=", 1) for word in words]
    if any(len(pair) != 2 for pair in pairs):
        raise ValueError(f"not a parameter list: {' '.join(words)}")
    return dict(pairs)


def reduce(lines):
    """The reduced lines, and counts of what was merged and dropped."""
    kept, groups = [], {}
    dropped = 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and words[5] in TRANSISTORS:
            drain, gate, source, bulk, model = words[1:6]
            sizes = parameters(words[6:])
            if "m" in sizes or "ng" in sizes:
                raise ValueError(f"a device that is already multiplied: {line}")
            if drain == gate == source == bulk:
                dropped += 1
                continue
            key = (model, gate, bulk, frozenset((drain, source)), sizes["w"], sizes["l"])
            if key not in groups:
                groups[key] = []
                kept.append(key)
            groups[key].append((words[0], drain, source, sizes))
            continue
        if words and words[0][0] in "Xx" and any(word in PASSIVES for word in words[3:5]):
            model = next(word for word in words[3:5] if word in PASSIVES)
            ends = words[1:words.index(model)]
            if len(set(ends)) == 1:
                dropped += 1
                continue
        kept.append(line)
    out = []
    for entry in kept:
        if isinstance(entry, str):
            out.append(entry)
            continue
        model, gate, bulk = entry[0], entry[1], entry[2]
        fingers = groups[entry]
        name, drain, source, first = fingers[0]
        totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, end, _, sizes in fingers:
            same = end == drain  # a finger drawn the other way round has its drain on our source
            totals["ad"] += value(sizes["ad" if same else "as"])
            totals["as"] += value(sizes["as" if same else "ad"])
            totals["pd"] += value(sizes["pd" if same else "ps"])
            totals["ps"] += value(sizes["ps" if same else "pd"])
        count = len(fingers)
        rest = " ".join(f"{key}={text}" for key, text in first.items() if key not in (*totals, "w", "l"))
        each = " ".join(f"{key}={totals[key] / count:.6g}" for key in ("ad", "pd", "as", "ps"))
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} {each} w={first['w']} l={first['l']} "
                   f"m={count} {rest}".rstrip())
    fingers = sum(len(group) for group in groups.values())
    return out, {"fingers": fingers, "devices": len(groups), "dropped": dropped}


def main(source, target):
    with open(source) as handle:
        lines = handle.read().split("\n")
    if not lines[0].startswith("*") or "extracted by Magic" not in lines[0]:
        raise SystemExit(f"{source}: not a netlist that signoff extract wrote from Magic")
    out, counts = reduce(lines[1:])
    header = (f"{lines[0]}; reduced by layout/reduce.py (generated, not committed): "
              f"{counts['fingers']} fingers into {counts['devices']} devices, {counts['dropped']} shorted dummies dropped")
    with open(target, "w") as handle:
        handle.write("\n".join([header, *out]))
    print(f"{target}: {counts['fingers']} fingers into {counts['devices']} devices, "
          f"{counts['dropped']} shorted dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/reduce.py EXTRACTED REDUCED")
    main(*sys.argv[1:])
