#!/usr/bin/env python3
"""Core layout, picture and extracted netlist"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
CONFIG = "signoff/core.toml"
MAGIC = ROOT / "build" / "magic" / "core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "core.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def run(command, **options):
    print("layout:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, **options)
    if result.returncode:
        sys.exit(f"layout: {command[0]} failed with exit code {result.returncode}")


def number(text):
    text = text.lower()
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def merge_fingers(source, target):
    """Fold parallel fingers of one size into one instance with ng, and drop shorted dummies.

    Magic writes each finger as a transistor of its own. The 480 narrow fingers of
    the alpha-leg diode then stall ngspice's time step near each decision, far past
    the bench's CPU budget, so they are simulated as one device, as in the schematic.
    """
    lines = source.read_text().splitlines()
    kept, groups = [], defaultdict(list)
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and re.fullmatch(r"sg13_lv_[np]mos", words[5] if len(words) > 5 else "")):
            kept.append(line)
            continue
        drain, gate, source_net, body = words[1:5]
        if drain == gate == source_net:
            continue
        values = dict(word.split("=", 1) for word in words[6:])
        if drain > source_net:
            drain, source_net = source_net, drain
            values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
        fingers = int(values.get("ng", "1"))
        key = (words[5], drain, gate, source_net, body, values["l"], round(number(values["w"]) / fingers, 12))
        groups[key].append((words[0], values, fingers))
    devices = []
    for (model, drain, gate, source_net, body, length, width), members in groups.items():
        fingers = sum(count for _, _, count in members)
        totals = {key: sum(number(values[key]) for _, values, _ in members) for key in ("ad", "as", "pd", "ps")}
        devices.append(f"{members[0][0]} {drain} {gate} {source_net} {body} {model} w={width * fingers:.6g} l={length} ng={fingers} "
                       + " ".join(f"{key}={value:.6g}" for key, value in totals.items()) + " pre_layout=0")
    end = next(n for n, line in enumerate(kept) if line.lower().startswith(".ends"))
    kept[end:end] = devices
    kept[0] = "* core, extracted by Magic, parallel fingers merged"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(kept) + "\n")
    count = sum(len(members) for members in groups.values())
    print(f"layout: {count} transistors in {len(devices)} instances, written to {target.relative_to(ROOT)}")


def main():
    # Give KLayout a temporary folder of its own: the kit's PCell library writes
    # fixed file names there, and two runs at once then break each other.
    scratch = tempfile.mkdtemp(prefix="layout-")
    try:
        draw(dict(os.environ, KLAYOUT_PATH=str(KIT), TMPDIR=scratch))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def draw(environment):
    # Draw the core; 'gds' stops there, since extraction needs a layout that matches
    run(["klayout", "-zz", "-r", "layout/core.py"], env=environment)
    if sys.argv[1:] == ["gds"]:
        return
    run(["klayout", "-zz", "-r", "layout/render.py"], env=environment)

    # Extract with Magic, then fold the fingers
    run(["signoff", "extract", CONFIG, "core", "-D", "extracted=", "--to", str(MAGIC.parent.relative_to(ROOT)),
         "--out", "build/signoff/core.extract"])
    merge_fingers(MAGIC, EXTRACTED)


if __name__ == "__main__":
    main()
