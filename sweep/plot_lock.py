#!/usr/bin/env python3
"""Plots a lock run from enable to done: vtune, done and the imbalance in short windows."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import iq_figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="lock.dat of a lock run")
    parser.add_argument("--fin", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, waves = iq_figures.read_wrdata(arguments.data, iq_figures.COLUMNS)
    period = 1 / arguments.fin
    step = 8 * period
    starts = np.arange(time[0], time[-1] - step, step)
    i_diff = waves["i_p"] - waves["i_n"]
    q_diff = waves["q_p"] - waves["q_n"]
    imbalance = [iq_figures.quadrature(time, i_diff, q_diff, arguments.fin, start, 8)[0] for start in starts]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    upper.plot(1e9 * time, waves["vtune"], label="vtune (V)")
    upper.plot(1e9 * time, waves["done"] / arguments.vdd, label="done (/VDD)")
    upper.plot(1e9 * time, waves["rst"] / arguments.vdd, label="rst (/VDD)", linewidth=0.8)
    upper.legend(fontsize=8)
    upper.grid(True, alpha=0.3)
    lower.plot(1e9 * (starts + step / 2), imbalance)
    lower.set_ylim(-1, 3)
    lower.set_ylabel("imbalance (dB)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    upper.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
