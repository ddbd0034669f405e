#!/usr/bin/env python3
"""gm/ID, threshold and set-point tables"""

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

# sg13_lv_nmos finger width and length in um: set-point pair unit and diode finger first
THRESHOLD_GEOMETRIES = [(1, 8), (0.3, 16), (0.15, 0.13), (1, 0.13), (0.5, 1), (1, 4), (0.15, 2), (0.3, 8)]
MOS_CORNERS = ["ss", "tt", "ff"]
TEMPERATURES = [0, 27, 70]

# Set-point corner points: MOS corner, rhigh corner, temperatures
SETPOINT_POINTS = [("tt", "typ", [0, 27, 70]), ("ss", "wcs", [0, 70]), ("ss", "bcs", [0, 70]),
                   ("ff", "wcs", [0, 70]), ("ff", "bcs", [0, 70])]


def simulate(path, text):
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"sweeps: {path.name} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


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
    simulate(path, deck(model, library, sign, vds, length, data))
    if not data.exists():
        sys.exit(f"sweep {name} L={length} wrote no data")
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


def thresholds(folder):
    """Threshold of diode-connected sg13_lv_nmos, taken as VGS at 100 nA times W/L."""
    rows = []
    for corner in MOS_CORNERS:
        # Sweep every geometry at once, one diode and one source each
        lines = ["* threshold sweep", f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_{corner}", "vg g 0 0"]
        for index, (width, length) in enumerate(THRESHOLD_GEOMETRIES):
            diffusion = width * 0.34
            lines.append(f"v{index} g d{index} 0")
            lines.append(f"xm{index} d{index} d{index} 0 0 sg13_lv_nmos w={width}u l={length}u "
                         f"as={diffusion:.4g}p ad={diffusion:.4g}p ps={2 * (width + 0.34):.4g}u pd={2 * (width + 0.34):.4g}u")
        lines += [".control", "set num_threads=1"]
        probes = " ".join(f"i(v{index})" for index in range(len(THRESHOLD_GEOMETRIES)))
        for temperature in TEMPERATURES:
            lines += [f"option temp={temperature}", "dc vg 0 1 0.002",
                      f"wrdata threshold_{corner}_{temperature}.raw.txt {probes}"]
        lines += [".endc", ".end"]
        path = folder / f"threshold_{corner}.sp"
        simulate(path, "\n".join(lines) + "\n")
        path.unlink()

        # Interpolate the threshold current on a log scale
        for temperature in TEMPERATURES:
            data = folder / f"threshold_{corner}_{temperature}.raw.txt"
            values = np.loadtxt(data)
            data.unlink()
            for index, (width, length) in enumerate(THRESHOLD_GEOMETRIES):
                current = np.abs(values[:, 2 * index + 1]) + 1e-30
                target = 100e-9 * width / length
                vt = np.interp(np.log(target), np.log(current), values[:, 0])
                rows.append((width, length, corner, temperature, vt))
    csv = folder / "thresholds.csv"
    with csv.open("w") as handle:
        handle.write("width_um,length_um,corner,temp_c,vt_v\n")
        for row in rows:
            handle.write("{},{},{},{},{:.4f}\n".format(*row))

    # Print the figures used for sizing
    table = {(w, l, c, t): v for w, l, c, t, v in rows}
    print("sweeps: W/L um     VT tt 0 C   ss-ff 0 C   tt 0-70 C")
    for width, length in THRESHOLD_GEOMETRIES:
        vt = table[width, length, "tt", 0]
        shift = table[width, length, "ss", 0] - table[width, length, "ff", 0]
        slope = (table[width, length, "tt", 70] - vt) / 70
        print(f"sweeps: {width:>5}/{length:<5} {vt:8.3f} V {1e3 * shift:7.0f} mV {1e3 * slope:7.2f} mV/K")
    return csv


def setpoint(folder):
    """DC trip of ip/setpoint.sp: the VOUT where ALPHA crosses XI, without the latch."""
    netlist = ROOT / "ip" / "setpoint.sp"
    rows = []
    for mos, resistor, temperatures in SETPOINT_POINTS:
        lines = ["* set-point sweep",
                 f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_{mos}",
                 f".lib {KIT / 'models' / 'cornerRES.lib'} res_{resistor}",
                 f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ",
                 f".include {netlist}",
                 "vout vout 0 1",
                 "xsp vout alpha xi 0 setpoint",
                 ".option method=gear reltol=1e-4",
                 ".control", "set num_threads=1"]
        for temperature in temperatures:
            lines += [f"option temp={temperature}", "dc vout 0.7 1.3 0.001",
                      f"wrdata setpoint_{mos}_{resistor}_{temperature}.raw.txt v(alpha) v(xi) i(vout) v(xsp.top)"]
        lines += [".endc", ".end"]
        path = folder / f"setpoint_{mos}_{resistor}.sp"
        simulate(path, "\n".join(lines) + "\n")
        path.unlink()

        # Find the crossing, the current and the diode drop
        for temperature in temperatures:
            data = folder / f"setpoint_{mos}_{resistor}_{temperature}.raw.txt"
            values = np.loadtxt(data)
            data.unlink()
            vout = values[:, 0]
            difference = values[:, 3] - values[:, 1]
            crossing = np.where(np.diff(np.sign(difference)) != 0)[0]
            if len(crossing) == 0:
                sys.exit(f"sweeps: no set-point crossing at {mos}/{resistor} {temperature} C")
            index = crossing[0]
            trip = vout[index] - difference[index] * (vout[index + 1] - vout[index]) / (difference[index + 1] - difference[index])
            current = np.interp(trip, vout, -values[:, 5])
            drop = np.interp(trip, vout, vout - values[:, 7])
            slope = np.interp(trip, vout, np.gradient(difference, vout))
            rows.append((mos, resistor, temperature, trip, current * 1e6, drop, slope))
            print(f"sweeps: set-point {mos}/{resistor} {temperature:2d} C: trip {trip:.4f} V, "
                  f"{current * 1e6:.3f} uA, diode {1e3 * drop:.0f} mV, slope {slope:.3f}", flush=True)
    csv = folder / "setpoint_dc.csv"
    with csv.open("w") as handle:
        handle.write("mos,rhigh,temp_c,trip_v,current_ua,diode_v,slope\n")
        for row in rows:
            handle.write("{},{},{},{:.4f},{:.3f},{:.4f},{:.4f}\n".format(*row))
    trips = [row[3] for row in rows]
    print(f"sweeps: set-point trip {min(trips):.4f} to {max(trips):.4f} V")
    return csv


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    spiceinit = KIT / ".spiceinit"
    (OUT / ".spiceinit").write_text(spiceinit.read_text())
    for name, (model, library, sign, vds, lengths) in DEVICES.items():
        for length in lengths:
            csv = sweep(name, model, library, sign, vds, length, OUT)
            print(f"sweeps: {csv.relative_to(ROOT)}", flush=True)
    csv = thresholds(OUT)
    print(f"sweeps: {csv.relative_to(ROOT)}", flush=True)
    csv = setpoint(OUT)
    print(f"sweeps: {csv.relative_to(ROOT)}", flush=True)
    print("sweeps: done")


if __name__ == "__main__":
    main()
