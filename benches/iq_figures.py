#!/usr/bin/env python3
"""Quadrature figures of a lock run, from the waveforms that the deck writes with wrdata."""

import argparse
import math
import os
import sys

import numpy as np

TRIM_BITS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
COLUMNS = ("i_p", "i_n", "q_p", "q_n", "vtune", "rst", "en", "done", "idd") + TRIM_BITS


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """wrdata writes a time column before every vector; all share one time axis."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if table.shape[0] < 16 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and some rows, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-numeric values")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def phasor(time, signal, frequency, start, periods, points_per_period=64):
    """Complex amplitude at frequency over a whole number of periods from start."""
    period = 1.0 / frequency
    stop = start + periods * period
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    grid = start + np.arange(periods * points_per_period) * period / points_per_period
    samples = np.interp(grid, time, signal)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def wrapped_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def image_rejection_db(gain_ratio, phase_error_deg):
    """Image rejection of a quadrature pair with amplitude ratio g and phase error phi."""
    cos_error = math.cos(math.radians(phase_error_deg))
    wanted = 1 + 2 * gain_ratio * cos_error + gain_ratio**2
    image = 1 - 2 * gain_ratio * cos_error + gain_ratio**2
    return 10 * math.log10(wanted / max(image, 1e-30))


def quadrature(time, in_phase, quadrature_phase, frequency, start, periods):
    """Imbalance in dB (Q over I) and phase error in degrees (Q leading I by 90 is zero)."""
    i_amplitude = phasor(time, in_phase, frequency, start, periods)
    q_amplitude = phasor(time, quadrature_phase, frequency, start, periods)
    if abs(i_amplitude) == 0 or abs(q_amplitude) == 0:
        raise MeasureError("no signal at the LO frequency")
    imbalance = 20 * math.log10(abs(q_amplitude) / abs(i_amplitude))
    phase_error = wrapped_degrees(math.degrees(np.angle(q_amplitude / i_amplitude)) - 90.0)
    return imbalance, phase_error


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in the given direction, interpolated."""
    above = signal > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    return time[edges] + (level - signal[edges]) * (time[edges + 1] - time[edges]) / (signal[edges + 1] - signal[edges])


def first_crossing(time, signal, level, rising, after=0.0):
    found = crossings(time, signal, level, rising)
    found = found[found > after]
    return found[0] if len(found) else None


def last_crossing(time, signal, level, rising):
    found = crossings(time, signal, level, rising)
    return found[-1] if len(found) else None


def settling_time(times, values, final, band):
    """Start of the last stretch in which every value stays within band of final."""
    outside = np.nonzero(np.abs(np.asarray(values) - final) > band)[0]
    if not len(outside):
        return times[0]
    if outside[-1] == len(values) - 1:
        return None
    return times[outside[-1] + 1]


def lock_figures(time, waves, frequency, vdd, min_window=100e-9, settle_band_db=0.1, step_periods=4):
    """Lock figures from the stretch after done has risen; a run in which done never rises gives done_ns alone."""
    i_diff = waves["i_p"] - waves["i_n"]
    q_diff = waves["q_p"] - waves["q_n"]
    period = 1.0 / frequency
    half = vdd / 2

    enable = first_crossing(time, waves["en"], half, rising=True)
    if enable is None:
        raise MeasureError("en never rose")
    done = first_crossing(time, waves["done"], half, rising=True, after=enable)
    if done is None:
        return {"done_ns": float("nan")}
    if first_crossing(time, waves["done"], half, rising=False, after=done) is not None:
        raise MeasureError("done fell again after it had risen")
    release = first_crossing(time, waves["rst"], half, rising=False, after=enable)
    if release is None or release > done:
        raise MeasureError("done rose although rst never released the loop")

    # final window: whole LO periods from done to the end of the run
    periods = int(math.floor((time[-1] - done) * frequency + 1e-6))
    if periods * period < min_window:
        raise MeasureError(f"the run ends {1e9 * (time[-1] - done):.3g} ns after done, "
                           f"less than the {1e9 * min_window:.3g} ns window")
    final_start = time[-1] - periods * period
    imbalance, phase_error = quadrature(time, i_diff, q_diff, frequency, final_start, periods)
    first_half = quadrature(time, i_diff, q_diff, frequency, final_start, periods // 2)[0]
    second_half = quadrature(time, i_diff, q_diff, frequency, time[-1] - (periods // 2) * period, periods // 2)[0]
    window = time >= final_start
    swing = min(np.ptp(i_diff[window]), np.ptp(q_diff[window]))

    # imbalance against time, one short window a step, held to the final window's mean
    starts = np.arange(enable, time[-1] - step_periods * period, step_periods * period)
    track = [quadrature(time, i_diff, q_diff, frequency, start, step_periods)[0] for start in starts]
    settled = settling_time(starts + step_periods * period, track, imbalance, settle_band_db)

    after_release = time >= release
    figures = {
        "done_ns": 1e9 * (done - enable),
        "phase_error_deg": phase_error,
        "imbalance_db": imbalance,
        "irr_db": image_rejection_db(10 ** (imbalance / 20), phase_error),
        "swing_mvpp": 1e3 * swing,
        "t_settle_ns": 1e9 * (settled - enable) if settled is not None else float("nan"),
        "window_drift_db": second_half - first_half,
        "vtune_start_mv": 1e3 * float(np.interp(release, time, waves["vtune"])),
        "vtune_min_mv": 1e3 * float(np.min(waves["vtune"][after_release])),
        "power_mw": 1e3 * vdd * float(-np.mean(waves["idd"][window])),
        "vtune_v": float(np.mean(waves["vtune"][window])),
        "release_ns": 1e9 * (release - enable),
        "trim_code": trim_code([waves[name][-1] for name in TRIM_BITS], vdd),
    }
    return figures


def trim_code(levels, vdd):
    return sum((level > vdd / 2) << (5 - index) for index, level in enumerate(levels))


def data_path(name):
    """A relative name lies in the run's folder."""
    return name if os.path.isabs(name) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def print_figures(program, compute):
    """Prints what compute returns as "name = value" lines, or why it could not, and returns the exit status."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="lock.dat")
    parser.add_argument("--fin", type=float, default=os.environ.get("SIGNOFF_FIN"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)

    def compute():
        if not arguments.fin or not arguments.vdd:
            raise MeasureError("the LO frequency and the supply must be given (--fin, --vdd or SIGNOFF_FIN, SIGNOFF_VDD)")
        time, waves = read_wrdata(data_path(arguments.data), COLUMNS)
        return lock_figures(time, waves, arguments.fin, arguments.vdd)

    return print_figures("iq_figures", compute)


if __name__ == "__main__":
    sys.exit(main())
