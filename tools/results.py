"""The README's table of results, from a sign-off run's spec/values.csv and spec/table.md.

Prints a markdown table: one line a row of the configuration (locked rows first), the
worst value at each corner (every sample and every point of the row's `at` list taken
together), the limit, and the status that the run's own table gives the row. It judges
nothing itself.
Usage: python3 -m tools.results build/signoff/cuemix/spec
       python3 -m tools.results build/signoff/cuemix/spec --against OLD/values.csv ROW ...
The second form prints, for the rows named, the worst value at each corner in an older
run and in this one, as "older / this".
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/cuemix.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def rows():
    """(name, about, min, max, stretch) of every spec row, locked file first."""
    config = tomllib.loads(CONFIG.read_text())
    found = []
    for part in [tomllib.loads((ROOT / config["include"]).read_text()), config]:
        for spec in part.get("spec", []):
            found.append((spec["name"], spec.get("about", spec["name"]), spec.get("min"), spec.get("max"),
                          spec.get("stretch", False)))
    return found


def read_status(path):
    """Row label (its about text, or its name) -> status, from the run's table.md."""
    status = {}
    for line in Path(path).read_text().splitlines()[2:]:
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise SystemExit(f"{path}: cannot read {line!r}")
        status[cells[0]] = cells[7]
    if not status:
        raise SystemExit(f"{path}: no rows")
    return status


def worst(values, low, high):
    """The value nearest its limit or beyond it."""
    if low is not None and high is None:
        return min(values)
    if high is not None and low is None:
        return max(values)
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda v: abs(v - middle))
    return min(values)


def limit_text(low, high, stretch):
    parts = []
    if low is not None:
        parts.append(f">= {low:g}")
    if high is not None:
        parts.append(f"<= {high:g}")
    text = ", ".join(parts) or "printed"
    return text + (" (stretch)" if stretch else "")


def read_values(path):
    values = {}
    units = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = next((c for c in CORNERS if entry["where"].split()[0].split(",")[0] == c), None)
            if corner is None:
                raise SystemExit(f"{path}: no corner in {entry['where']!r}")
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
            units[entry["row"]] = entry["unit"]
    if not values:
        raise SystemExit(f"{path}: no values")
    return values, units


TRIM = ["ir_db", "ir_untrimmed_db", "gain_db", "gcode", "pcode", "pcode_room", "c_over_r", "split_extrapolated",
        "image_extrapolated", "cpu_s"]


def trim_table(spec):
    """One line a trim job: corner and sample, then the figures that its command printed."""
    logs = sorted(Path(spec).glob("trim/*/command.log"))
    if not logs:
        raise SystemExit(f"{spec}: no trim jobs")
    print("| corner, sample | " + " | ".join(TRIM) + " |")
    print("|---|" + "---|" * len(TRIM))
    for log in logs:
        found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        cells = [found.get(name, "-") for name in TRIM]
        print(f"| {log.parent.name.replace('_sample_', ', ')} | " + " | ".join(cells) + " |")


def against_table(values, units, old, names):
    """Each named row: at each corner, the older run's worst and this run's worst."""
    known = {name: (low, high) for name, _, low, high, _ in rows()}
    print("| row | unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name in names:
        if name not in known:
            raise SystemExit(f"no row {name} in the configuration")
        low, high = known[name]
        cells = []
        for corner in CORNERS:
            if corner in values.get(name, {}) and corner in old.get(name, {}):
                a, b = worst(old[name][corner], low, high), worst(values[name][corner], low, high)
                cells.append(f"{a:.4g} / {b:.4g}")
            else:
                cells.append("-")
        print(f"| {name} | {units.get(name, '')} | " + " | ".join(cells) + " |")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("spec", help="the run's spec folder, holding values.csv")
    ap.add_argument("--trim", action="store_true", help="the trim jobs' figures instead of the rows")
    ap.add_argument("--against", metavar="VALUES_CSV", help="an older run's values.csv")
    ap.add_argument("names", nargs="*", help="rows to set beside the older run's (with --against)")
    args = ap.parse_intermixed_args()
    if args.trim:
        trim_table(args.spec)
        return 0
    values, units = read_values(Path(args.spec) / "values.csv")
    if args.against:
        if not args.names:
            raise SystemExit("--against needs the rows to compare")
        against_table(values, units, read_values(args.against)[0], args.names)
        return 0
    status = read_status(Path(args.spec) / "table.md")
    print("| row | limit | " + " | ".join(CORNERS) + " | unit | status in the run |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for name, about, low, high, stretch in rows():
        if about not in status:
            raise SystemExit(f"table.md has no line for the row {name}")
        seen = values.get(name, {})
        cells = [f"{worst(seen[c], low, high):.4g}" if c in seen else "-" for c in CORNERS]
        print(f"| {name} | {limit_text(low, high, stretch)} | " + " | ".join(cells)
              + f" | {units.get(name, '')} | {status[about]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
