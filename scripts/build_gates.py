#!/usr/bin/env python3
# Gate-level control build

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "control.sv"
OUT_DIR = ROOT / "build" / "logic"
TOP = "control"
PORTS = ["ABOVE", "PH1", "TEST", "SKIP", "TRIP"]
SUPPLY = {"VDD": "VOUT", "VSS": "VSS"}


def fail(message):
    print(f"build_gates: FAIL: {message}", flush=True)
    sys.exit(1)


def step(message):
    print(f"build_gates: {message}", flush=True)


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    stdcell = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    spice = stdcell / "spice" / "sg13g2_stdcell.spice"
    for path in (liberty, spice):
        if not path.is_file():
            fail(f"missing kit file {path}")
    return liberty, spice


def read_kit_ports(spice):
    ports = {}
    for line in spice.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        fail(f"no .subckt found in {spice}")
    return ports


def run_yosys(liberty):
    script = OUT_DIR / "control_gates.ys"
    log = OUT_DIR / "control_gates.log"
    verilog = OUT_DIR / "control_gates.v"
    netlist = OUT_DIR / "control_gates.json"
    script.write_text(f"""\
read_liberty -lib {liberty}
read_slang {SOURCE} --top {TOP}
hierarchy -check -top {TOP}
synth -flatten -top {TOP}
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -noinit
stat -liberty {liberty}
write_verilog -noattr -noexpr {verilog}
write_json {netlist}
""")

    # Keep ABC's scratch files off the project tree
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", str(log), str(script)],
                            env=env, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        fail(f"yosys exited with {result.returncode}, see {log}")
    if not verilog.is_file() or not netlist.is_file():
        fail("yosys wrote no netlist")
    return verilog, netlist


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def to_spice(netlist, kit_ports):
    module = json.loads(netlist.read_text())["modules"].get(TOP)
    if module is None:
        fail(f"module {TOP} missing from {netlist}")

    # Check the interface
    if list(module["ports"]) != PORTS:
        fail(f"ports {list(module['ports'])}, expected {PORTS}")
    for port in PORTS:
        if len(module["ports"][port]["bits"]) != 1:
            fail(f"port {port} is not a single bit")

    # Name nets, ports first
    names = {}
    taken = {supply.lower() for supply in SUPPLY.values()}
    for port in PORTS:
        bit = module["ports"][port]["bits"][0]
        if bit in names:
            fail(f"port {port} is joined to port {names[bit]}")
        names[bit] = port
        taken.add(port.lower())
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"] or len(net["bits"]) != 1:
            continue
        bit = net["bits"][0]
        candidate = spice_name(name)
        if isinstance(bit, int) and bit not in names and candidate.lower() not in taken:
            names[bit] = candidate
            taken.add(candidate.lower())

    def net_of(bit, instance, pin):
        if isinstance(bit, str):
            fail(f"{instance} pin {pin} is tied to constant '{bit}' without a tie cell")
        if bit not in names:
            names[bit] = f"net{bit}"
        return names[bit]

    # Instantiate the kit cells in their SPICE port order
    lines = []
    for index, (instance, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind not in kit_ports:
            fail(f"{instance} is of type {kind}, which is not a kit cell")
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    fail(f"{instance} pin {pin} has {len(bits)} bits")
                nodes.append(net_of(bits[0], instance, pin))
            elif cell["port_directions"].get(pin, "output") == "output":
                nodes.append(f"open{index}_{spice_name(pin)}")
            else:
                fail(f"{instance} input {pin} is unconnected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    return lines


def main():
    step(f"source {SOURCE.relative_to(ROOT)}")
    if not SOURCE.is_file():
        fail(f"missing {SOURCE}")
    if shutil.which("yosys") is None:
        fail("yosys not found")
    liberty, kit_spice = kit_paths()
    OUT_DIR.mkdir(parents=True, exist_ok=True)

    # Synthesise onto the kit cells
    step(f"synthesising onto {liberty.name}")
    verilog, netlist = run_yosys(liberty)
    step(f"wrote {verilog.relative_to(ROOT)}")

    # Convert to a SPICE subcircuit
    kit_ports = read_kit_ports(kit_spice)
    instances = to_spice(netlist, kit_ports)
    ports = PORTS + list(SUPPLY.values())
    text = [
        f"* {TOP}: gate-level switch control logic",
        "* Generated by scripts/build_gates.py from rtl/control.sv, do not edit.",
        "* Kit cells from sg13g2_stdcell.spice, VDD tied to VOUT.",
        f".subckt {TOP} {' '.join(ports)}",
        *instances,
        f".ends {TOP}",
        "",
    ]
    spice = OUT_DIR / "control.sp"
    spice.write_text("\n".join(text))

    # Report the result
    cells = {}
    for line in instances:
        kind = line.split()[-1]
        cells[kind] = cells.get(kind, 0) + 1
    for kind, count in sorted(cells.items()):
        step(f"  {count} x {kind}")
    step(f"wrote {spice.relative_to(ROOT)}: .subckt {TOP} {' '.join(ports)}")
    step("PASS")


if __name__ == "__main__":
    main()
