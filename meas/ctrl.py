#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/haust_ctrl.sv", "rtl/haust_model.sv"]
BENCH = "benches/ctrl_tb.sv"
RESET_BENCH = "benches/ctrl_reset_tb.sv"
FIGURE = re.compile(r"(\w+) = (.*)")

# The model's defaults are the typical timing. The slow set is about 1.5 times its delays and
# the fast set about 0.6 times, so the PGOOD rise and the access's end move against the host's edges.
TIMINGS = {
    "typical": [],
    "slow": ["+t_wl_ns=0.77", "+i_rcell_ua=28", "+t_sense_ns=1.14", "+t_event_ns=0.75",
             "+t_restore_ns=4.6", "+t_write_ns=2.7", "+t_wake_ns=7.5"],
    "fast": ["+t_wl_ns=0.31", "+i_rcell_ua=70", "+t_sense_ns=0.46", "+t_event_ns=0.3",
             "+t_restore_ns=1.85", "+t_write_ns=1.1", "+t_wake_ns=3.0"],
}


class BenchError(Exception):
    pass


def parse(text, names, source):
    """Figures named in names from a bench's output, and every other line, in order."""
    figures = {}
    notes = []
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in figures:
                raise BenchError(f"{source}: {name} is printed twice")
            if not re.fullmatch(r"\d+", value):
                raise BenchError(f"{source}: {name} is not a count: {value!r}")
            figures[name] = int(value)
        elif any(re.match(rf"\s*{name}\b", line) for name in names):
            raise BenchError(f"{source}: unparsed figure line {line.strip()!r}")
        elif line.strip():
            notes.append(line.strip())
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)} line in its output")
    return figures, notes


def simulate(folder, name, bench, plusargs=()):
    """Compiles one bench with the controller and the model, runs it, and returns its output."""
    for tool in ("iverilog", "vvp"):
        if not any((Path(entry) / tool).is_file() for entry in os.environ.get("PATH", "").split(os.pathsep)):
            raise BenchError(f"{tool} is not on PATH")
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES, bench],
                              cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        first = (compiled.stderr.strip().splitlines() or ["no message"])[0]
        raise BenchError(f"{bench} does not compile: {first}")

    try:
        run = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder,
                             capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench} ({name}) did not finish within 600 s") from None
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench} ({name}) ended with exit code {run.returncode}")
    return run.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ctrl_")
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} does not exist")

    failures = checks = 0
    for timing, plusargs in TIMINGS.items():
        output = simulate(folder, f"ctrl_{timing}", BENCH, plusargs)
        figures, notes = parse(output, ("failures", "checks"), f"{BENCH} ({timing})")
        for note in notes:
            print(f"{timing} timing: {note}")
        failures += figures["failures"]
        checks += figures["checks"]

    output = simulate(folder, "ctrl_reset", RESET_BENCH)
    figures, notes = parse(output, ("failures", "checks", "unknowns"), RESET_BENCH)
    for note in notes:
        print(f"reset: {note}")
    failures += figures["failures"]
    checks += figures["checks"]

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknowns = {figures['unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"ctrl: {error}")
