#!/usr/bin/env python3
"""Prints the README's results table (markdown) from the values.csv that a signoff run leaves
(default: build/signoff/abotemp/spec/values.csv), with each row's limit from the configuration.
Usage: python3 tools/results_table.py [values.csv] [run name]. The README says which run made it.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]


def rows_of(config):
    rows = {}
    data = tomllib.loads(config.read_text())
    inc = data.get("include")
    if inc:
        rows.update(rows_of(ROOT / inc))
    for r in data.get("spec", []):
        rows[r["name"]] = r
    return rows


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/abotemp/spec/values.csv"
    run = sys.argv[2] if len(sys.argv) > 2 else "signoff run signoff/abotemp.toml"
    rows = rows_of(ROOT / "signoff/abotemp.toml")
    vals = {}
    with open(path) as fh:
        for rec in csv.DictReader(fh):
            vals.setdefault(rec["row"], {})[rec["where"]] = rec["value"]
    print(f"| row | figure | limit | tt | ss_cold | ff_hot | unit |")
    print("|---|---|---|---|---|---|---|")
    for name, r in rows.items():
        lim = []
        if "min" in r:
            lim.append(f">= {r['min']:g}")
        if "max" in r:
            lim.append(f"<= {r['max']:g}")
        if r.get("statistic"):
            lim.append(f"({r['statistic']} of {r.get('samples')})")
        if r.get("stretch"):
            lim.append("(stretch)")
        got = vals.get(name, {})
        cells = []
        for c in CORNERS:
            v = [f"{float(got[w]):.4g}" for w in got if w == c or w.startswith((c + " ", c + "/", c + ","))]
            if ("corners" in r and c not in r["corners"]) or (r.get("samples") and c != "tt"):
                cells.append("-")
            else:
                cells.append(", ".join(v) if v else "no value")
        print(f"| {name} | {r['figure']} | {' '.join(lim) or '-'} | " + " | ".join(cells) + f" | {r.get('unit', '')} |")
    print(f"\nFigures from `{run}`; '-' marks a corner that the row does not ask for; 'no value' a run that gave none.")


if __name__ == "__main__":
    main()
