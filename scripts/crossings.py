#!/usr/bin/env python3
"""Crossed corners and block start-ups"""

import argparse
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"

CROSSINGS = ["slow_low", "fast_low", "ss_bcs_0", "ss_bcs_70", "ff_wcs_0", "ff_wcs_70"]
STARTS = ["slow", "fast"]

# Bench: corners, figures shown, budgets as (figure, lowest, highest)
BENCHES = {
    "levelshift": (CROSSINGS, ["delay_rise_ns", "delay_fall_ns", "static_ua"],
                   [("static_ua", None, 1.0), ("delay_ns", 0, None)]),
    "cgcomp": (CROSSINGS, ["turnoff_delay_ns", "turnon_delay_ns", "supply_ua", "tail_ua"],
               [("turnoff_delay_ns", None, 2.0)]),
    "rectifier": (CROSSINGS, ["dc_ratio", "cap_current_pct", "rect_efficiency_pct"],
                  [("dc_ratio", 0.86, None), ("cap_current_pct", None, 1.0)]),
    "driver": (CROSSINGS, ["hs_fall_ns", "hs_rise_ns", "ls_rise_ns", "ls_fall_ns"], [("edge_ns", None, 5.0)]),
    "buck": (CROSSINGS, ["hv_stress_v", "ls_without_hs", "hs_pulses", "ls_pulses", "dead_time_ns",
                         "zcd_error_ns", "reverse_current_ua", "lx_over_vrect_v"],
             [("hv_stress_v", None, 3.3), ("ls_without_hs", None, 0), ("hs_pulses", 2, 2),
              ("run_end_us", 4.999, None)]),
    "control": (CROSSINGS, ["control_ua"], [("control_ua", None, 2.0)]),
    "setpoint": (CROSSINGS + STARTS, ["trip_v", "core_ua"],
                 [("trip_v", 0.90, 1.10), ("core_ua", None, 1.1)]),
    "start_levelshift": (STARTS, ["ls_right_low_from_v", "ls_right_high_from_v", "ls_right_phase_from_v",
                                  "ls_rail_v", "ls_rail_from_v", "ls_static_ua"],
                         [("ls_static_ua", None, 1.0)]),
    "start_cgcomp": (STARTS, ["cg_tail_ua", "cg_tail_from_v", "cg_on_ns"], []),
    "start_zcd": (STARTS, ["zcd_bias_ua", "zcd_bias_ns", "zcd_off_ua", "zcd_release_mv"], []),
    "start_latch": (STARTS, ["latch_resolved_from_v", "latch_first_high_v", "latch_low_after_high"],
                    [("latch_first_high_v", 0.90, 1.10), ("latch_low_after_high", None, 0)]),
}

# Short runs first, so the table fills early
ORDER = ["levelshift", "start_levelshift", "start_zcd", "start_latch", "cgcomp", "start_cgcomp", "setpoint",
         "control", "driver", "rectifier", "buck"]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


def revision():
    """Short revision of the clone, marked when it has uncommitted edits."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return name + ("+edits" if dirty.stdout.strip() else "")


def simulate(name, corner, label):
    """One bench at one corner through signoff sim.

    Each corner is a call of its own, because most blocks have no supply at
    the phase level and signoff refuses a deck without {vdd} across corners
    that set it differently.
    """
    out = OUT / name / corner
    command = ["signoff", "sim", CONFIG, name, "--corner", corner, "--out", str(out), "-j", "1",
               "--samples", "0"]
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.out").write_text(result.stdout + result.stderr)
    record = {"revision": label, "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
              "wall_s": round(time.time() - start), "command": " ".join(command)}
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"crossings: {name} at {corner} done in {record['wall_s']} s", flush=True)


def read_run(name, corner):
    """Figures, failure lines, CPU seconds and run record of one run."""
    folder = OUT / name / corner
    log = folder / "spec" / name / corner / "run.log"
    if not log.exists():
        return None
    record_file = folder / "run.json"
    record = json.loads(record_file.read_text()) if record_file.exists() else {}
    figures, notes, cpu = {}, [], 0.0
    echoed = set()
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith(("failure:", "warning:", "error:")) or "timestep too small" in line:
            notes.append(line.strip())
            continue
        if line.startswith("Total analysis time"):
            cpu += float(line.split("=")[1].split()[0])
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.group(1), float(match.group(2))
        # An echoed 'name = value' line wins over a measure of the same name
        if line.startswith(f"{key} = "):
            echoed.add(key)
            figures[key] = value
        elif key not in echoed:
            figures[key] = value
    output = folder / "sim.out"
    errors = [line.split(": ", 1)[1][:160] for line in (output.read_text().splitlines() if output.exists() else [])
              if line.startswith(f"{name} {corner}: ") and "ngspice" in line]
    return {"figures": figures, "notes": notes, "errors": errors, "cpu_s": cpu, "record": record}


def judge(name, run):
    """Budget misses of one run, or the reason it has no figures."""
    if run is None:
        return ["no run"]
    misses = [note for note in run["notes"] if not note.startswith("warning:")]
    misses += run["errors"]
    for figure, lowest, highest in BENCHES[name][2]:
        value = run["figures"].get(figure)
        if value is None:
            misses.append(f"no {figure}")
        elif lowest is not None and value < lowest:
            misses.append(f"{figure} {value:.4g} below {lowest:g}")
        elif highest is not None and value > highest:
            misses.append(f"{figure} {value:.4g} above {highest:g}")
    for figure in BENCHES[name][1]:
        if figure not in run["figures"]:
            misses.append(f"no {figure}")
    return sorted(set(misses), key=misses.index)


def table(names, title):
    """Markdown table of the benches named, one row a bench and corner."""
    lines = [f"## {title}", "", "| bench | corner | figures | verdict | run |", "|---|---|---|---|---|"]
    cpu = 0.0
    for name in names:
        corners, shown, _ = BENCHES[name]
        for corner in corners:
            run = read_run(name, corner)
            misses = judge(name, run)
            if run is None:
                output = OUT / name / corner / "sim.out"
                reason = output.read_text().strip().splitlines()[-1][:160] if output.exists() else "no run"
                lines.append(f"| {name} | {corner} | | {reason} | |")
                continue
            cpu += run["cpu_s"]
            label = f"{run['record'].get('revision', '-')}, {run['record'].get('finished', '-')}"
            values = ", ".join(f"{figure} {run['figures'][figure]:.4g}" for figure in shown
                               if figure in run["figures"])
            warnings = [note for note in run["notes"] if note.startswith("warning:")]
            verdict = "; ".join(misses) if misses else "works"
            if warnings:
                verdict += "; " + "; ".join(warnings)
            lines.append(f"| {name} | {corner} | {values} | {verdict} | {label} |")
    lines += ["", f"CPU of these runs: {cpu / 60:.1f} min", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the crossed corners and the "
                                                 "start-up benches, and print their tables.")
    parser.add_argument("benches", nargs="*", help=f"benches to rerun (default all): {' '.join(BENCHES)}")
    parser.add_argument("--corner", help="rerun only these corners, with commas between them")
    parser.add_argument("--table", action="store_true", help="print the tables from the last runs only")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.benches if name not in BENCHES]
    if unknown:
        sys.exit(f"crossings: unknown bench {' '.join(unknown)}")

    # Run the benches asked for, two ngspice runs at a time; the others keep their last results
    if not arguments.table:
        chosen = arguments.corner.split(",") if arguments.corner else None
        runs = [(name, corner) for name in arguments.benches or ORDER
                for corner in BENCHES[name][0] if chosen is None or corner in chosen]
        label = revision()
        print(f"crossings: {len(runs)} runs of revision {label}", flush=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(lambda run: simulate(*run, label), runs))

    # Print and keep both tables
    crossing = table([name for name in BENCHES if not name.startswith("start_")], "Crossings")
    start = table([name for name in BENCHES if name.startswith("start_")], "Start-ups")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "tables.md").write_text(crossing + "\n" + start)
    print(crossing)
    print(start)


if __name__ == "__main__":
    main()
