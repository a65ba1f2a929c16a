#!/usr/bin/env python3
"""Phase margin of the tuning loop from its recovery after a charge step onto Cint.

The recovery is fitted with the loop L(s) = wu / (s (1 + s/p)): an integrator and one
effective pole for the detector's filter and everything else in the path."""

import argparse
import math
import os
import sys

import numpy as np

from iq_figures import MeasureError, data_path, print_figures, read_wrdata

COLUMNS = ("vtune", "kick", "rst")


def recovery(times, unity_gain, pole):
    """Normalised vtune after a step of 1 at t = 0, for the loop above."""
    matrix = np.array([[0.0, -unity_gain], [pole, -pole]])
    values, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([1.0, 0.0]))
    return np.real((vectors[0] * weights) @ np.exp(np.outer(values, times)))


def crossover(unity_gain, pole):
    ratio = 4 * unity_gain**2 / pole**2
    return pole * math.sqrt((math.sqrt(1 + ratio) - 1) / 2)


def phase_margin_deg(unity_gain, pole):
    return 90.0 - math.degrees(math.atan(crossover(unity_gain, pole) / pole))


def fit(times, normalised):
    """Grid search, then a finer grid about the best point; returns (unity_gain, pole, rms error)."""
    best = None
    unity_grid = 2 * math.pi * np.logspace(5.5, 9.0, 71)
    pole_grid = 2 * math.pi * np.logspace(6.5, 10.0, 71)
    for refine in range(3):
        for unity_gain in unity_grid:
            for pole in pole_grid:
                error = float(np.sqrt(np.mean((recovery(times, unity_gain, pole) - normalised) ** 2)))
                if best is None or error < best[2]:
                    best = (unity_gain, pole, error)
        span = 10 ** (0.05 / (refine + 1) * 5)
        unity_grid = best[0] * np.logspace(-math.log10(span), math.log10(span), 21)
        pole_grid = best[1] * np.logspace(-math.log10(span), math.log10(span), 21)
    return best


def loop_figures(time, waves, vdd, observe=150e-9, max_error=0.08):
    kick = waves["kick"]
    threshold = 0.5 * kick.max()
    if threshold <= 0:
        raise MeasureError("no charge step was applied")
    active = np.nonzero(kick > threshold)[0]
    kick_start, kick_end = time[active[0]], time[active[-1]]
    before = (time > kick_start - 10e-9) & (time < kick_start - 0.5e-9)
    if before.sum() < 3:
        raise MeasureError("too little of the run before the charge step")
    if np.any(waves["rst"][(time > kick_start - 10e-9) & (time < kick_end + observe)] > vdd / 2):
        raise MeasureError("rst holds vtune at the charge step: the loop was never released")
    locked = float(np.mean(waves["vtune"][before]))
    after = (time >= kick_end + 20e-12) & (time <= kick_end + observe)
    if time[-1] < kick_end + 0.8 * observe:
        raise MeasureError("the run ends before the loop has recovered")
    start = time[after][0]
    times = np.linspace(0, time[after][-1] - start, 600)
    deviation = np.interp(times + start, time, waves["vtune"]) - locked
    if abs(deviation[0]) < 2e-3:
        raise MeasureError(f"the step moved vtune by only {deviation[0] * 1e3:.3g} mV")
    normalised = deviation / deviation[0]
    unity_gain, pole, error = fit(times, normalised)
    if error > max_error:
        raise MeasureError(f"the recovery does not fit an integrating loop (rms error {error:.3g})")
    return {
        "phase_margin_deg": phase_margin_deg(unity_gain, pole),
        "unity_gain_mhz": crossover(unity_gain, pole) / (2e6 * math.pi),
        "loop_pole_mhz": pole / (2e6 * math.pi),
        "step_mv": 1e3 * deviation[0],
        "fit_error": error,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="loop.dat")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)

    def compute():
        if not arguments.vdd:
            raise MeasureError("the supply must be given (--vdd or SIGNOFF_VDD)")
        time, waves = read_wrdata(data_path(arguments.data), COLUMNS)
        return loop_figures(time, waves, arguments.vdd)

    return print_figures("loop_figures", compute)


if __name__ == "__main__":
    sys.exit(main())
