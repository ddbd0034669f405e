#!/usr/bin/env python3
# Control logic benches in Icarus

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "control.sv"
TESTS = ROOT / "tests" / "logic"
OUT_DIR = ROOT / "build" / "logic" / "icarus"

BENCHES = [
    ("tb_control", "failures"),
    ("tb_control_reset", "unknown_outputs"),
]


def fail(message):
    print(f"logic_bench: FAIL: {message}", flush=True)
    sys.exit(1)


def run_bench(top, figure):
    source = TESTS / f"{top}.sv"
    for path in (source, RTL):
        if not path.is_file():
            fail(f"missing {path}")
    image = OUT_DIR / f"{top}.vvp"
    image.unlink(missing_ok=True)

    # Compile with every warning shown
    print(f"logic_bench: compiling {top}", flush=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, str(source), str(RTL)],
        capture_output=True, text=True)
    sys.stdout.write(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not image.is_file():
        fail(f"iverilog could not compile {top}")

    # Run and read the count that the bench prints last
    print(f"logic_bench: running {top}", flush=True)
    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    log = OUT_DIR / f"{top}.log"
    log.write_text(sim_run.stdout + sim_run.stderr)
    for line in sim_run.stdout.splitlines():
        if not line.startswith(f"{figure} = "):
            print(f"  {line}", flush=True)
    if sim_run.returncode != 0:
        fail(f"vvp exited with {sim_run.returncode} on {top}, see {log}")
    counts = re.findall(rf"(?m)^{figure} = (\d+)\s*$", sim_run.stdout)
    if len(counts) != 1:
        fail(f"{top} printed no single '{figure} = N' line, see {log}")
    return int(counts[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    OUT_DIR.mkdir(parents=True, exist_ok=True)

    results = {figure: run_bench(top, figure) for top, figure in BENCHES}
    for figure, count in results.items():
        print(f"{figure} = {count}", flush=True)


if __name__ == "__main__":
    main()
