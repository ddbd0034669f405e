"""Command benches: decks built on the header and netlist that signoff gives."""

import os
import resource
import subprocess
import sys
from pathlib import Path

from postcoil.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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


def optional_condition(name):
    """A condition that a row may set, as a float, or None where none is set."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    return float(value) if value else None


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
    return "\n".join([title, header, settings, f".include {KIT_CELLS}", cells, *rest]) + "\n"


def child_cpu():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def record(folder, name, simulated_us, cpu_s):
    """Add one ngspice run to the folder's run list."""
    with open(Path(folder) / "runlist.txt", "a") as runs:
        runs.write(f"{name} {simulated_us:.3f} {cpu_s:.1f}\n")


def simulated(text):
    """Simulated time in us from the 'run: simulated' lines a deck prints."""
    found = [float(line.split()[2]) for line in text.splitlines() if line.startswith("run: simulated ")]
    if not found:
        raise BenchError("the deck printed no 'run: simulated' line")
    return sum(found)


def problems(text):
    """ngspice's error and stop lines in a run's output."""
    return [line for line in text.splitlines()
            if line.lower().startswith("error") or "timestep too small" in line.lower()]


def run(deck_text, folder, name):
    """Run one deck in folder; raise on any ngspice error or missing end."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    start = child_cpu()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    found = problems(text)
    if result.returncode != 0 or found:
        raise BenchError(f"{deck.name}: ngspice failed (exit {result.returncode}): "
                         + "; ".join(found[:3]) + f"; see {log}")
    record(folder, name, simulated(text), child_cpu() - start)
    return text


def run_until(deck_text, folder, name, vectors, enough, step, stop, watch):
    """Run a transient in ngspice's pipe mode a step at a time until enough(waves) holds.

    The deck's own control block starts the transient and halts it with a
    'stop when'. Each halt writes the `watch` names of `vectors` (name:
    ngspice expression) to NAME.txt for enough(), and the run resumes for
    `step` more seconds until enough() returns true or the time reaches
    `stop`. Returns every vector of the whole run.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    waves_file = folder / f"{name}.txt"
    deck.write_text(deck_text)
    output = []
    start = child_cpu()
    reached = 0.0
    process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    tags = iter(range(1_000_000))

    def command(text):
        # Mark the end of each command's output with an echoed tag
        tag = f"@@{next(tags)}@@"
        process.stdin.write(f"{text}\necho {tag}\n")
        process.stdin.flush()
        for line in process.stdout:
            if line.strip() == tag:
                found = problems("".join(output))
                if found:
                    raise BenchError(f"{deck.name}: ngspice failed: " + "; ".join(found[:3]) + f"; see {log}")
                return
            output.append(line)
        raise BenchError(f"{deck.name}: ngspice ended during '{text}'; see {log}")

    def waves(names):
        command(f"wrdata {waves_file.name} " + " ".join(vectors[name] for name in names))
        return read_wrdata(waves_file, names)

    try:
        while True:
            watched = waves(watch)
            now = float(watched["time"][-1])
            reached = now
            if enough(watched) or now >= stop * (1 - 1e-9):
                return waves(list(vectors))
            command("delete all")
            command(f"stop when time > {now + step:.9g}")
            command("resume")
    finally:
        process.stdin.close()
        output.append(process.stdout.read())
        process.wait()
        log.write_text("".join(output))
        record(folder, name, reached * 1e6, child_cpu() - start)


def figure(text, name):
    """A 'name = number' line of a run's output."""
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise BenchError(f"no {name} in the output")


def rectifier_level(folder, sink_a):
    """VRECT where the rectifier alone carries sink_a with no net capacitor current.

    Returns the level and the net capacitor current left, in % of the sink.
    """
    text = run(render("benches/rectifier.sp", {"load_ma": f"{sink_a * 1e3:.5f}"}, {}), folder, "rectifier_level")
    return figure(text, "dc_ratio") * condition("coil_peak"), figure(text, "cap_current_pct")


def main(name, body):
    """Run a bench's main; a failed run ends in one line that says why, with exit 1."""
    try:
        body()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"{name}: failed: {error}")
