#!/usr/bin/env python3
"""Prints the README's tables of results from a sign-off run's values.csv: every row of the
specification at tt in both bands, and its worst value over the corners, with the netlist kind
(the configuration's extracted cells named); then the same for the project's own rows.

usage: python3 scripts/results_table.py [build/signoff/piano_tank/spec/values.csv]
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURED = "extracted, every cell its bench uses"


def main(path):
    limits = tomllib.loads((ROOT / "signoff" / "piano_tank.limits.toml").read_text())
    # signoff calls a run "schematic" while any cell is one; the configuration says which cells
    # every row simulates as their extracted layout
    config = tomllib.loads((ROOT / "signoff" / "piano_tank.toml").read_text())
    extracted = [c["name"] for c in config.get("cell", []) if "layout" in c or "extracted" in c]
    drawn = f"extracted {', '.join(extracted)}, other blocks schematic" if extracted else ""
    values = {}
    for r in csv.DictReader(open(path)):
        values.setdefault(r["row"], []).append(r)
    print_rows(limits["spec"], values, drawn)
    print()
    print_rows(config.get("spec", []), values, drawn)


def print_rows(specs, values, drawn):
    print("| row | limit | tt, band 0 | tt, band 1 | worst over the corners (where) | from |")
    print("|---|---|---|---|---|---|")
    for spec in specs:
        name = spec["name"]
        unit = spec.get("unit", "")
        limit = " and ".join(x for x in (f">= {spec['min']:g}" if "min" in spec else "",
                                          f"<= {spec['max']:g}" if "max" in spec else "") if x)
        rows = values.get(name, [])
        if not rows:
            print(f"| {name} | {limit} {unit} | not built | not built | not built | - |")
            continue
        digits = 4 if name in ("startup", "pd_wake") else 2
        pick = min if "min" in spec else max

        def at(where):
            # one run, or the worst of the mismatch samples at that place
            hit = [r for r in rows if r["where"] == where or r["where"].startswith(where + " sample")]
            return f"{float(pick(hit, key=lambda r: float(r['value']))['value']):.{digits}f}" if hit else "-"
        worst = pick(rows, key=lambda r: float(r["value"]))
        # signoff's "configured": every cell the bench uses is as configured, the drawn ones extracted
        kinds = sorted({drawn if r["netlist"] == "schematic" and drawn else CONFIGURED if r["netlist"] == "configured"
                        else r["netlist"] for r in rows})
        bench = spec["figure"].split(".")[0]
        if bench == "ctrl_rtl":
            kinds = ["the control's RTL (Icarus, Verilator)"]
        elif bench == "ctrl_flow":
            kinds = ["the control's routed block (OpenSTA, the router, Magic, Netgen)"]
        if name == "startup":
            t0, t1 = at("tt tramp=1e-08"), at("tt tramp=0.0001")
            cells = (f"{t0} (10 ns ramp)", f"{t1} (100 us ramp)")
        elif "at" not in spec:
            cells = (f"{at('tt')} (no band)", "-")
        else:
            # the row's other conditions (the stiff supply's leads) follow the band in its places
            rest = "".join(f" {k}={v}" for k, v in sorted(spec["at"].items()) if k != "band")
            cells = (at(f"tt band=0{rest}"), at(f"tt band=1{rest}"))
        print(f"| {name} | {limit} {unit} | {cells[0]} | {cells[1]} | "
              f"{float(worst['value']):.{digits}f} ({worst['where']}) | {', '.join(kinds)} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/piano_tank/spec/values.csv")
