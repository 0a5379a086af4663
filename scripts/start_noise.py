#!/usr/bin/env python3
"""Seeded start-up noise for the top bench.

Straight lines between values 20 ps apart give a density within 3% of
a staircase of the same values at 4.6 GHz (sinc^4 against sinc^2 of 0.092).
"""
import sys

import numpy as np

SEED = 2
SIGMA_A = 0.9e-6
STEP_PS = 20
WINDOW_NS = 40

HEADER = """\
* Start-up noise of the top bench, written by scripts/start_noise.py (seed {seed}); do not edit
* {count} values of {sigma:g} A rms, one each {hold} ps from t_noise for {window} ns, joined by straight lines
"""


def main(path):
    # Draw one value each step, then zero before and after the window
    values = np.random.default_rng(SEED).standard_normal(WINDOW_NS * 1000 // STEP_PS) * SIGMA_A
    points = [(0, 0.0)]
    points += [((index + 1) * STEP_PS, value) for index, value in enumerate(values)]
    points.append(((len(values) + 1) * STEP_PS, 0.0))

    # Write the source as one PWL line delayed to t_noise
    with open(path, "w") as deck:
        deck.write(HEADER.format(seed=SEED, count=len(values), sigma=SIGMA_A, hold=STEP_PS, window=WINDOW_NS))
        deck.write("vnoise noise_win 0 pwl(\n")
        for start in range(0, len(points), 6):
            deck.write("+ " + " ".join(f"{time}p {value:.4e}" for time, value in points[start:start + 6]) + "\n")
        deck.write("+ ) td={t_noise}\n")
    print(f"wrote {path}: {len(values)} values, {np.sqrt(np.mean(values ** 2)) * 1e6:.3f} uA rms")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/start_noise.inc")
