#!/usr/bin/env python3
"""Prints the README's results table (markdown) from the values.csv files that signoff runs
leave (build/signoff/abotemp/ and build/signoff/abotemp_core/), with each row's limit from its
configuration and the netlist its bench simulates. Usage: python3 tools/results_table.py [run name].
The README says which run made it.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
# benches that run the schematic cells on purpose (benches/on_schematic.tcl), hold no core, or no netlist
SOURCE = {"headroom": "schematic", "tran_mm": "schematic", "seq_rtl": "RTL and model", "drv": "schematic",
          "sel_filt": "schematic", "startup": "schematic", "bias_loop": "schematic",
          "seq_reset": "RTL", "flow": "routed layout", "model": "model, block runs on the extracted core"}


def rows_of(config):
    rows = {}
    data = tomllib.loads(config.read_text())
    inc = data.get("include")
    if inc:
        rows.update(rows_of(ROOT / inc))
    for r in data.get("spec", []):
        rows[r["name"]] = r
    return rows


def table(config, values, out):
    rows = rows_of(ROOT / config)
    vals = {}
    with open(values) as fh:
        for rec in csv.DictReader(fh):
            vals.setdefault(rec["row"], {})[rec["where"]] = rec["value"]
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
        bench = r["figure"].split(".")[0]
        source = SOURCE.get(bench, "extracted core")
        out.append(f"| {name} | {r['figure']} | {' '.join(lim) or '-'} | " + " | ".join(cells) +
                   f" | {r.get('unit', '')} | {source} |")


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "signoff run"
    out = ["| row | figure | limit | tt | ss_cold | ff_hot | unit | source |",
           "|---|---|---|---|---|---|---|---|"]
    table("signoff/abotemp.toml", ROOT / "build/signoff/abotemp/spec/values.csv", out)
    table("signoff/abotemp_core.toml", ROOT / "build/signoff/abotemp_core/spec/values.csv", out)
    print("\n".join(out))
    print(f"\nFigures from `{run}`; '-' marks a corner that the row does not ask for; 'no value' a run "
          "that gave none. 'extracted core': the drawn core's extracted netlist (Magic's capacitance "
          "with the emitter routes' resistance) with the other blocks as schematics.")


if __name__ == "__main__":
    main()
