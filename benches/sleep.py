#!/usr/bin/env python3
"""Furlo power-down current after a full wake"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from furlo import measure, post  # noqa: E402
from furlo.ngspice import command_bench, fill, say, simulate  # noqa: E402

# Edge of the replayed detector output, as fast as the latch's own
DET_RAMP_S = 50e-12


def pwl_text(points):
    return " ".join(f"{when:.6e} {volts:.4f}" for when, volts in points)


def run(folder, header, netlist):
    # Wake and sleep the analog blocks, the sequencer as logic
    vectors = " ".join(post.SLEEP_MACRO_VECTORS.values())
    deck = fill("sleep_macro.sp", header=header, netlist=netlist, root=ROOT, vectors=vectors)
    simulate(folder, "sleep_macro", deck, "analog run")

    # Replay its detector output into the transistor sequencer
    macro = measure.read_wrdata(folder / "sleep_macro.dat", list(post.SLEEP_MACRO_VECTORS))
    vddl = float(np.median(macro["vddl"]))
    det = measure.replay_pwl(macro["time"], macro["det"], 0.5 * vddl, vddl, DET_RAMP_S)
    say(f"sequencer run: det replayed with {(len(det) - 2) // 2} edges")
    vectors = " ".join(post.SLEEP_SEQ_VECTORS.values())
    deck = fill("sleep_seq.sp", header=header, netlist=netlist, root=ROOT, vectors=vectors, det_pwl=pwl_text(det))
    simulate(folder, "sleep_seq", deck, "sequencer run")

    post.sleep(folder)


if __name__ == "__main__":
    command_bench(run, "sleep")
