"""Command benches: decks built on the header and netlist that signoff gives."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OPTIONS = ".option method=gear reltol=1e-4 cshunt=1e-17"


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def condition(name):
    """A condition or corner value that signoff sets, as a float."""
    return float(environment(f"SIGNOFF_{name.upper()}"))


def render(template, params, tokens):
    """Deck text: signoff's header and cells, our parameters, then the template.

    Unlike a deck bench, a command bench gets no kit standard cells from
    signoff, so their library is included here.
    """
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    cells = Path(environment("SIGNOFF_NETLIST")).read_text()
    body = (ROOT / template).read_text()
    for key, value in tokens.items():
        body = body.replace(f"${key}", str(value))
    # Resolve includes against the template's folder
    folder = (ROOT / template).parent
    lines = []
    for line in body.splitlines():
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip().strip('"')
            line = f".include {(folder / target).resolve()}"
        lines.append(line)
    title, rest = lines[0], lines[1:]
    settings = "\n".join(f".param {key}={value}" for key, value in params.items())
    if not KIT_CELLS.is_file():
        raise BenchError(f"kit cell library missing: {KIT_CELLS}")
    return "\n".join([title, header, OPTIONS, settings, f".include {KIT_CELLS}", cells, *rest]) + "\n"


def run(deck_text, folder, name):
    """Run one deck in folder; raise on any ngspice error or missing end."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    problems = [line for line in text.splitlines()
                if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or problems:
        raise BenchError(f"{deck.name}: ngspice failed (exit {result.returncode}): "
                         + "; ".join(problems[:3]) + f"; see {log}")
    return text
