#!/usr/bin/env python3
"""Sign-off of every configuration"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The specification's aim for all of CI, and the plan's cap on 8 cores
AIM_MIN = 30
CAP_MIN = 90


def main():
    configs = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not configs:
        sys.exit("signoff: no configuration in signoff/")
    failed = []
    begin = time.monotonic()
    for config in configs:
        relative = config.relative_to(ROOT)
        print(f"signoff: run {relative}", flush=True)
        start = time.monotonic()
        result = subprocess.run(["signoff", "run", str(relative), "-j", str(os.cpu_count() or 2)], cwd=ROOT)
        wall = time.monotonic() - start
        print(f"signoff: {relative} took {wall:.0f} s wall time, exit {result.returncode}", flush=True)
        if result.returncode != 0:
            failed.append(str(relative))

        # Print the run list against the budget
        listed = subprocess.run([sys.executable, str(ROOT / "scripts/runlist.py"),
                                 str(ROOT / "build/signoff" / config.stem), f"{wall:.0f}"], cwd=ROOT)
        if listed.returncode != 0:
            failed.append(f"{relative} (run list)")

    # Print the whole sign-off against the aim and the cap
    total = time.monotonic() - begin
    print(f"signoff: all configurations took {total / 60:.0f} min wall time on {os.cpu_count()} cores; "
          f"the specification's aim of {AIM_MIN} min is {'met' if total <= AIM_MIN * 60 else 'unmet'}, "
          f"the plan's cap of {CAP_MIN} min on 8 cores is {'met' if total <= CAP_MIN * 60 else 'unmet'}", flush=True)
    if failed:
        sys.exit(f"signoff: failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
