#!/usr/bin/env python3
"""Transistor count of every cell and of the whole dilrelaxclock, against the block budgets."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BUDGET = {"bias": 14, "iref": 22, "rtrim": 10, "capbank": 32, "integ": 60, "comp": 18, "latch": 50}
TOTAL_BUDGET = 280
# blocks over their budget, each with its reason; signoff/pending lists them too
LISTED_OVER = {
    "rtrim": "a higher code raises R_T, so every NMOS shorting switch is driven by the inverse of its "
             "bit, and the seven switches with their seven inverters make 21",
}
TOP = "dilrelaxclock"


def subcircuits(text):
    """Instance lines of each subcircuit: name -> list of (instance, model)."""
    cells, current = {}, None
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            model = next((word for word in reversed(words) if "=" not in word), None)
            cells[current].append((words[0], model))
    return cells


def load():
    cells = {}
    for path in sorted((ROOT / "build/netlist").glob("*.spice")) + [ROOT / "spice/core.spice",
                                                                    ROOT / f"spice/{TOP}.spice"]:
        if not path.exists():
            raise SystemExit(f"count: {path} is missing, run make netlists first")
        cells.update(subcircuits(path.read_text()))
    return cells


def count(cells, name, kit, seen=()):
    if name in kit:
        return kit[name]
    if name not in cells:
        raise SystemExit(f"count: no subcircuit {name}")
    if name in seen:
        raise SystemExit(f"count: {name} instantiates itself")
    total = 0
    for _, model in cells[name]:
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            total += 1
        elif model in cells or model in kit:
            total += count(cells, model, kit, seen + (name,))
    return total


def main():
    cells = load()
    standard = subcircuits(STDCELLS.read_text()) if STDCELLS.exists() else {}
    # a standard cell counts at its full transistor count
    kit = {name: sum(1 for _, model in body if model and model.startswith("sg13_lv_"))
           for name, body in standard.items()}
    status = 0
    print("| Cell | Instances | Transistors each | Budget | Standard cells |")
    print("|---|---|---|---|---|")
    uses = {}
    for _, model in cells[TOP] + [entry for _, child in cells[TOP] if child == "core" for entry in cells["core"]]:
        uses[model] = uses.get(model, 0) + 1
    for name, budget in BUDGET.items():
        each = count(cells, name, kit)
        std = [model for _, model in cells[name] if model in kit]
        mark = "" if each <= budget else " (over, listed)" if name in LISTED_OVER else " (over)"
        print(f"| {name} | {uses.get(name, 0)} | {each}{mark} | {budget} | {len(std) or 'none'} |")
        if std:
            status = 1
    total = count(cells, TOP, kit)
    print(f"| {TOP} | 1 | {total}{'' if total <= TOTAL_BUDGET else ' (over)'} | {TOTAL_BUDGET} | |")
    if total > TOTAL_BUDGET:
        status = 1
    if status:
        print("count: a standard cell in the analog netlist, or the total over its budget", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
