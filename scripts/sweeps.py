#!/usr/bin/env python3
"""gm/ID tables"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sweeps"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

DEVICES = {
    "lv_nmos": ("sg13_lv_nmos", "cornerMOSlv.lib", 1, 0.6, [0.13, 0.5, 1.0]),
    "lv_pmos": ("sg13_lv_pmos", "cornerMOSlv.lib", -1, 0.6, [0.13, 0.5, 1.0]),
    "hv_nmos": ("sg13_hv_nmos", "cornerMOShv.lib", 1, 1.5, [0.45, 0.6, 1.0]),
    "hv_pmos": ("sg13_hv_pmos", "cornerMOShv.lib", -1, 1.5, [0.4, 0.5, 1.0]),
}


def deck(model, library, sign, vds, length, data):
    width = 1.0
    diffusion = width * 0.34
    return f"""* gm/ID sweep
.lib {KIT / "models" / library} mos_tt
vg g 0 0
vd d 0 {sign * vds}
xm d g 0 0 {model} w={width}u l={length}u as={diffusion}p ad={diffusion}p ps={2 * (width + 0.34)}u pd={2 * (width + 0.34)}u
.control
set num_threads=1
dc vg 0 {sign * 1.5} {sign * 0.005}
wrdata {data} abs(i(vd))
.endc
.end
"""


def sweep(name, model, library, sign, vds, length, folder):
    data = folder / f"{name}_l{length}.raw.txt"
    path = folder / f"{name}_l{length}.sp"
    path.write_text(deck(model, library, sign, vds, length, data))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0 or not data.exists():
        sys.exit(f"sweep {name} L={length} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = np.loadtxt(data)
    vgs = np.abs(values[:, 0])
    current = values[:, 1]
    gm = np.gradient(current, vgs)
    keep = current > 1e-12
    table = np.column_stack([vgs[keep], current[keep], gm[keep] / current[keep]])
    csv = folder / f"{name}_l{length}.csv"
    np.savetxt(csv, table, delimiter=",", header="vgs_v,id_per_um_a,gm_id_per_v", comments="")
    data.unlink()
    path.unlink()
    return csv


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    spiceinit = KIT / ".spiceinit"
    (OUT / ".spiceinit").write_text(spiceinit.read_text())
    for name, (model, library, sign, vds, lengths) in DEVICES.items():
        for length in lengths:
            csv = sweep(name, model, library, sign, vds, length, OUT)
            print(f"sweeps: {csv.relative_to(ROOT)}", flush=True)
    print("sweeps: done")


if __name__ == "__main__":
    main()
