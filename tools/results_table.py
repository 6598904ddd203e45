"""Write the results table of the datasheet from the values of one signoff run."""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"

# Benches that run no ngspice deck of their own
COMMAND_SOURCES = {
    "model": "model, fitted from {core}",
    "agree": "model against {core}",
    "logic": "RTL (Icarus, and the model in Verilator)",
    "flow": "OpenROAD flow",
}


def load_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    benches = {}
    for part in [config.get("include")] if config.get("include") else []:
        with open(part, "rb") as handle:
            included = tomllib.load(handle)
        rows += included.get("spec", [])
        benches.update({bench["name"]: bench for bench in included.get("bench", [])})
    rows += config.get("spec", [])
    benches.update({bench["name"]: bench for bench in config.get("bench", [])})
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    return rows, benches, drawn


def deck_text(path, seen=None):
    """The deck with every project file that it includes."""
    seen = set() if seen is None else seen
    seen.add(path.resolve())
    text = path.read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            child = (path.parent / words[1].strip('"')).resolve()
            if child.is_file() and child not in seen and Path.cwd() in child.parents:
                text += deck_text(child, seen)
    return text


def source_of(bench_name, benches, drawn):
    if bench_name in COMMAND_SOURCES:
        core = "the extracted core" if "chaos_core" in drawn else "the core's schematic"
        return COMMAND_SOURCES[bench_name].format(core=core)
    bench = benches.get(bench_name)
    if bench is None or "deck" not in bench:
        return "not built"
    deck = deck_text(Path(bench["deck"]))
    loads = sorted(cell for cell in drawn if cell in deck)
    parts = re.findall(r"build/xschem/(\w+)\.spice", deck)
    if loads and parts:
        return (", ".join(f"{part} schematic" for part in dict.fromkeys(parts)) + " beside "
                + ", ".join(f"{cell} extracted" for cell in loads))
    if loads:
        return ", ".join(f"{cell} extracted" for cell in loads) + ", the rest schematic"
    return "schematic"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return ""


def within(row, value):
    return ((row.get("min") is None or value >= row["min"])
            and (row.get("max") is None or value <= row["max"]))


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def read_values(path):
    values = defaultdict(dict)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].setdefault(record["where"], []).append(float(record["value"]))
    return values


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def table(rows, benches, drawn, values, pending, config_name):
    lines = ["| Row | Limit | tt | slow_cold | fast_hot | Source | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        measured = values.get(name, {})
        by_corner = []
        for corner in CORNERS:
            plain = [v for where, found in measured.items() if where == corner for v in found]
            samples = [v for where, found in measured.items()
                       if where.startswith(f"{corner} sample") for v in found]
            text = cell(plain)
            if samples:
                inside = sum(within(row, v) for v in samples)
                text = f"{cell(samples)} ({inside} of {len(samples)} in band)"
            for where, found in measured.items():
                if where.startswith(f"{corner}, "):
                    text = f"{cell(found)} ({where.split(', ', 1)[1]})"
            by_corner.append(text)
        every = [v for found in measured.values() for v in found]
        if not measured:
            status = "not measured"
        elif all(within(row, v) for v in every):
            status = "met"
        else:
            status = "missed"
        if f"{config_name}:spec:{name}" in pending:
            status += ", pending"
        if row.get("stretch"):
            status += " (stretch)"
        bench = row["figure"].split(".")[0]
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(by_corner)
                     + f" | {source_of(bench, benches, drawn)} | {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, nargs="+",
                        help="spec/values.csv of signoff runs; a value at a corner is taken from the "
                             "last file that has it")
    parser.add_argument("--config", type=Path, default=Path("signoff/driftchaos.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--write", type=Path, help="document whose marked section is replaced")
    args = parser.parse_args(argv)

    rows, benches, drawn = load_config(args.config)
    values = {}
    for path in args.values:
        found = read_values(path)
        unknown = sorted(set(found) - {row["name"] for row in rows})
        if unknown:
            sys.exit(f"error: {path} has rows the configuration lacks: {', '.join(unknown)}")
        for row, measured in found.items():
            values.setdefault(row, {}).update(measured)
    text = (f"{BEGIN}\nWritten by tools/results_table.py from {args.run}.\n\n"
            + table(rows, benches, drawn, values, pending_keys(args.pending), args.config.stem)
            + f"\n{END}")
    if args.write is None:
        print(text)
        return
    document = args.write.read_text()
    if BEGIN not in document or END not in document:
        sys.exit(f"error: {args.write} has no results markers")
    head, rest = document.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    args.write.write_text(head + text + tail)


if __name__ == "__main__":
    main()
