#!/usr/bin/env python3
"""Detector offset before and after trim, in dB of imbalance by the run's own sensitivity.

The trim nulls the detector's output together with the OTA's own offset. The OTA's share is read
from the parked OTA's output slope over the search's integration windows nearest the null, where
the slope is k (v_det + v_ota), and the total residual is the detector's plus that share."""

import argparse
import math
import os
import sys

import numpy as np

from iq_figures import MeasureError, TRIM_BITS, crossings, data_path, first_crossing, print_figures, quadrature, read_wrdata

COLUMNS = ("det_p", "det_n", "i_p", "i_n", "q_p", "q_n", "en", "az", "cal", "half", "rst") + TRIM_BITS + ("clk", "out", "cref")
NEPER_DB = math.log(10) / 20


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"too few points between {start:.4g} s and {stop:.4g} s")
    return float(np.mean(signal[inside]))


def codes(time, waves, vdd):
    bits = np.stack([waves[name] > vdd / 2 for name in TRIM_BITS])
    weights = (1 << np.arange(5, -1, -1))[:, None]
    return (bits * weights).sum(axis=0)


def steady_code(time, code, start, stop):
    inside = code[(time >= start) & (time <= stop)]
    if not len(inside) or np.any(inside != inside[0]):
        raise MeasureError(f"the trim code changes between {start:.4g} s and {stop:.4g} s")
    return int(inside[0])


def dac_step(points):
    """Least-squares volts per code through (code, output) pairs; at least three codes."""
    code_values = np.array([code for code, _ in points], dtype=float)
    outputs = np.array([output for _, output in points])
    if len(set(code_values)) < 3:
        raise MeasureError("fewer than three trim codes were seen on the cal node")
    slope, _ = np.polyfit(code_values, outputs, 1)
    return float(slope)


def ramp_slope(time, signal, start, stop, edge=0.5e-9):
    """Mean slope between the averages of the window's first and last edge seconds."""
    head = window_mean(time, signal, start, start + edge)
    tail = window_mean(time, signal, stop - edge, stop)
    return (tail - head) / (stop - start - edge)


def ota_offset(trials, step, nearest=3):
    """Input-referred offset of the OTA from (detector, output slope) pairs of the trials.

    The nearest trial on each side of the null is interpolated, or, where the search never
    crossed it, a line is fitted through the nearest three. Trials far from the null are left
    out, because there the pair leaves its linear range and the slew boost adds to the tail."""
    rising = [trial for trial in trials if trial[1] > 0]
    falling = [trial for trial in trials if trial[1] <= 0]
    if rising and falling:
        chosen = [min(rising, key=lambda trial: trial[1]), max(falling, key=lambda trial: trial[1])]
    else:
        chosen = sorted(trials, key=lambda trial: abs(trial[1]))[:nearest]
    detectors = np.array([detector for detector, _ in chosen])
    slopes = np.array([slope for _, slope in chosen])
    if len(chosen) < 2 or np.ptp(detectors) < abs(step) / 2:
        raise MeasureError("fewer than two integration windows near the null to read the OTA's offset")
    gain, intercept = np.polyfit(detectors, slopes, 1)
    if gain <= 0:
        raise MeasureError(f"the parked OTA's output falls as its input rises ({gain:.3g} V/s per V)")
    return float(intercept / gain)


def sensitivity(detector_step, imbalance_db):
    """Slope at balance of a squarer pair whose inputs keep |I|^2 + |Q|^2 constant:
    the output follows tanh(x ln10 / 20), so a large step x is scaled back to dB at balance."""
    if abs(imbalance_db) < 0.5:
        raise MeasureError(f"the open-loop imbalance of {imbalance_db:.3g} dB is too small to read the sensitivity")
    return detector_step * NEPER_DB / math.tanh(imbalance_db * NEPER_DB)


def cal_figures(time, waves, frequency, vdd):
    detector = waves["det_p"] - waves["det_n"]
    code = codes(time, waves, vdd)
    half = vdd / 2
    settle = 3e-9

    enable = first_crossing(time, waves["en"], half, rising=True)
    if enable is None:
        raise MeasureError("en never rose")
    half_flip = first_crossing(time, waves["half"], half, rising=True, after=enable)
    if half_flip is None:
        raise MeasureError("the half-step cell never flipped: the search did not finish")
    cal_end = first_crossing(time, waves["cal"], half, rising=False, after=half_flip)
    release = first_crossing(time, waves["rst"], half, rising=False, after=half_flip)
    if cal_end is None or release is None:
        raise MeasureError("calibration never handed over to the loop")

    # the trim moves to the pre-check code on the same clock edge that clears cal, and some bits
    # switch before cal does, so the residual is read up to that edge
    clock_edges = crossings(time, waves["clk"], half, rising=True)
    last_edge = clock_edges[clock_edges < cal_end]
    if not len(last_edge) or last_edge[-1] <= half_flip:
        raise MeasureError("no clock edge between the half-step flip and the fall of cal")
    read_end = last_edge[-1] - 0.2e-9

    # trial codes on the cal node, each read at the end of its auto-zero cycle
    every_az_fall = crossings(time, waves["az"], half, rising=False)
    az_falls = [fall for fall in every_az_fall if enable < fall < half_flip]
    if not az_falls:
        raise MeasureError("az never fell during the search")
    points = []
    for fall in az_falls:
        start = fall - settle
        points.append((steady_code(time, code, start, fall), window_mean(time, detector, start, fall)))
    if points[0][0] != 32:
        raise MeasureError(f"the first trial code is {points[0][0]}, not the mid code 32")
    step = dac_step(points)

    # the parked ota integrates each trial from az falling to the comparator's edge
    trials = []
    levels = []
    for fall in az_falls:
        later = clock_edges[clock_edges > fall]
        if not len(later):
            raise MeasureError(f"no clock edge ends the integration from {fall:.4g} s")
        start, stop = fall + 0.3e-9, later[0] - 0.1e-9
        trials.append((window_mean(time, detector, start, stop), ramp_slope(time, waves["out"], start, stop)))
        levels.append(float(np.interp(fall, time, waves["cref"])))
    ota = ota_offset(trials, step)

    # calibration level at the start of the pre-check's integration
    precheck = [fall for fall in every_az_fall if half_flip < fall < release]
    if not precheck:
        raise MeasureError("az never fell in the pre-check")
    precheck_level = float(np.interp(precheck[0], time, waves["cref"]))

    offset_before = points[0][1]
    final_code = steady_code(time, code, read_end - settle, read_end)
    residual = window_mean(time, detector, read_end - settle, read_end)

    # open loop at vtune = 0, shifted code, read just before release
    periods = max(4, int(6e-9 * frequency))
    start = release - 0.3e-9 - periods / frequency
    check_code = steady_code(time, code, start, release - 0.3e-9)
    open_loop = window_mean(time, detector, start, release - 0.3e-9)
    imbalance, _ = quadrature(time, waves["i_p"] - waves["i_n"], waves["q_p"] - waves["q_n"], frequency, start, periods)
    slope = sensitivity(open_loop - residual - (check_code - final_code) * step, imbalance)
    if slope <= 0:
        raise MeasureError(f"the detector reads {slope * 1e3:.3g} mV/dB: its sign is wrong")

    return {
        "offset_before_db": offset_before / slope,
        "residual_db": residual / slope,
        "total_residual_db": (residual + ota) / slope,
        "ota_offset_db": ota / slope,
        "cal_level_v": levels[-1],
        "cal_level_spread_mv": 1e3 * (max(levels) - min(levels)),
        "cal_level_precheck_mv": 1e3 * (precheck_level - levels[-1]),
        "trim_code": final_code,
        "s_mv_per_db": 1e3 * slope,
        "dac_step_mv": 1e3 * step,
        "dac_step_db": step / slope,
        "open_loop_imbalance_db": imbalance,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="cal.dat")
    parser.add_argument("--fin", type=float, default=os.environ.get("SIGNOFF_FIN"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)

    def compute():
        if not arguments.fin or not arguments.vdd:
            raise MeasureError("the LO frequency and the supply must be given (--fin, --vdd or SIGNOFF_FIN, SIGNOFF_VDD)")
        time, waves = read_wrdata(data_path(arguments.data), COLUMNS)
        return cal_figures(time, waves, arguments.fin, arguments.vdd)

    return print_figures("cal_figures", compute)


if __name__ == "__main__":
    sys.exit(main())
