"""Deck templates and batch ngspice runs for the command benches."""

import os
import subprocess
import sys
import time
from pathlib import Path

from furlo.measure import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# Log lines that void a run, whatever ngspice's exit code
FATAL = ("Error", "error:", "aborted", "interrupted", "Timestep too small", "timestep too small", "doAnalyses")


def say(text):
    print(text, flush=True)


def fill(template, **values):
    """A deck template of benches/ with each @key@ replaced by its value."""
    text = (BENCHES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        leftover = text[text.index("@"):][:40]
        raise MeasurementError(f"{template}: unfilled field near {leftover!r}")
    return text


def simulate(folder, name, deck, label):
    """Write deck as folder/name.sp and run it in batch, keeping its log beside it."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    say(f"{label}: running {path.name}")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines() if any(mark in line for mark in FATAL) and "OSDI(debug)" not in line]
    if result.returncode != 0 or fatal:
        raise MeasurementError(f"{path.name} failed (exit {result.returncode}): {fatal[:3]}")
    say(f"{label}: {time.monotonic() - start:.0f} s")


def command_bench(run, name):
    """Run a command bench's run(folder, header, netlist) in the folder that signoff gives it."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"error: {missing} is not set; run this bench through signoff")
    start = time.monotonic()
    try:
        run(folder, header, netlist)
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    say(f"{name} bench took {(time.monotonic() - start) / 60:.1f} min")
