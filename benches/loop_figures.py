#!/usr/bin/env python3
"""Loop gain of the tuning loop from tones of current injected onto vtune.

With the loop closed the injected current i sees Z_closed = 1 / (Y (1 + T)), with the OTA
parked it sees Z_open = 1 / Y, so T = Z_open / Z_closed - 1 at each tone. The phase margin
is read where |T| crosses 1."""

import argparse
import math
import os
import sys

import numpy as np

from iq_figures import MeasureError, data_path, first_crossing, last_crossing, print_figures, read_wrdata

COLUMNS = ("vtune", "inject", "park", "rst")


def uniform(time, signal, start, stop, points=4000):
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, signal)


def tone_bins(current, minimum_share=0.1):
    """DFT bins of the injected tones: every bin above a tenth of the largest, DC left out."""
    spectrum = np.abs(np.fft.rfft(current - np.mean(current)))
    spectrum[0] = 0.0
    if spectrum.max() <= 0:
        raise MeasureError("no current was injected")
    bins = np.nonzero(spectrum > minimum_share * spectrum.max())[0]
    if len(bins) < 2:
        raise MeasureError(f"{len(bins)} tone found in the injected current; at least two are needed")
    return bins


def tone_fit(grid, samples, frequencies):
    """Least-squares fit of an offset, a slope and the tones: their phasors and the slope.

    The line is fitted together with the tones, because a sine over whole periods is not
    orthogonal to a ramp and removing the line first would bend the tones."""
    relative = grid - grid[0]
    columns = [np.ones_like(grid), relative]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * grid), np.sin(2 * math.pi * frequency * grid)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    phasors = coefficients[2::2] - 1j * coefficients[3::2]
    return phasors, coefficients[1]


def impedances(time, waves, start, stop, bins=None):
    """Complex vtune over injected current at each tone of the window, the bins, and vtune's drift."""
    grid, vtune = uniform(time, waves["vtune"], start, stop)
    _, current = uniform(time, waves["inject"], start, stop)
    if bins is None:
        bins = tone_bins(current)
    frequencies = bins / (stop - start)
    voltage, slope = tone_fit(grid, vtune, frequencies)
    injected, _ = tone_fit(grid, current, frequencies)
    return voltage / injected, bins, slope * (stop - start)


def crossover(frequencies, loop_gain):
    """Frequency where |T| first falls through 1 (log-log interpolation) and T's phase there."""
    magnitude = np.abs(loop_gain)
    phase = np.unwrap(np.angle(loop_gain))
    for index in range(len(frequencies) - 1):
        if magnitude[index] >= 1.0 > magnitude[index + 1]:
            low, high = np.log(frequencies[index : index + 2])
            share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
            frequency = math.exp(low + share * (high - low))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            return frequency, angle
    raise MeasureError(f"|T| does not cross 1 between {frequencies[0] / 1e6:.3g} and {frequencies[-1] / 1e6:.3g} MHz "
                       f"(from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")


def loop_figures(time, waves, vdd, window=100e-9, gap=2e-9, lock_band=10e-3, max_drift=1e-3):
    half = vdd / 2
    release = first_crossing(time, waves["rst"], half, rising=False)
    if release is None:
        raise MeasureError("rst never fell: the loop was never released")
    if last_crossing(time, waves["rst"], half, rising=True) is not None:
        raise MeasureError("rst rose again after the release")
    park_open = first_crossing(time, waves["park"], half, rising=False)
    if park_open is None or park_open > release + 2e-9:
        raise MeasureError("park did not open with the release")
    parked = first_crossing(time, waves["park"], half, rising=True, after=release)
    if parked is None:
        raise MeasureError("the OTA was never parked for the open-loop window")

    closed_start, closed_stop = parked - gap - window, parked - gap
    open_start, open_stop = parked + gap, parked + gap + window
    if closed_start <= release:
        raise MeasureError("the closed-loop window starts before the release")
    if open_stop > time[-1]:
        raise MeasureError("the run ends before the open-loop window does")

    closed, bins, drift = impedances(time, waves, closed_start, closed_stop)
    opened, _, _ = impedances(time, waves, open_start, open_stop, bins)
    if abs(drift) > max_drift:
        raise MeasureError(f"vtune drifts by {drift * 1e3:.3g} mV across the closed-loop window: the loop is not settled")
    frequencies = bins / window
    loop_gain = opened / closed - 1.0
    unity, angle = crossover(frequencies, loop_gain)

    # lock is where vtune first comes within the band of its closed-loop level
    inside = (time >= closed_start) & (time <= closed_stop)
    level = float(np.mean(waves["vtune"][inside]))
    near = np.nonzero((time > release) & (np.abs(waves["vtune"] - level) < lock_band))[0]
    if not len(near):
        raise MeasureError("vtune never reaches its closed-loop level")
    lock = time[near[0]]
    time_constant = 1.0 / (2 * math.pi * unity)
    if closed_start - lock < 5 * time_constant:
        raise MeasureError(f"the window starts {(closed_start - lock) * 1e9:.3g} ns after lock, "
                           f"less than five loop time constants ({5e9 * time_constant:.3g} ns)")

    return {
        "phase_margin_deg": 180.0 + math.degrees(angle),
        "unity_gain_mhz": unity / 1e6,
        "low_tone_phase_deg": math.degrees(float(np.angle(loop_gain[0]))),
        "low_tone_gain": float(abs(loop_gain[0])),
        "lock_ns": 1e9 * (lock - release),
        "drift_mv": 1e3 * drift,
        "vtune_v": level,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="loop.dat")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--window", type=float, default=100e-9)
    arguments = parser.parse_args(argv)

    def compute():
        if not arguments.vdd:
            raise MeasureError("the supply must be given (--vdd or SIGNOFF_VDD)")
        time, waves = read_wrdata(data_path(arguments.data), COLUMNS)
        return loop_figures(time, waves, arguments.vdd, window=arguments.window)

    return print_figures("loop_figures", compute)


if __name__ == "__main__":
    sys.exit(main())
