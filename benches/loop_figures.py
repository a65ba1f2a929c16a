#!/usr/bin/env python3
"""Loop gain of the tuning loop from tones of current injected onto vtune.

With the loop closed the injected current i sees Z_closed = 1 / (Y (1 + T)), with the OTA
parked it sees Z_open = 1 / Y, so T = Z_open / Z_closed - 1 at each tone. The phase margin
is read where |T| crosses 1.

The same margin is computed from the blocks, read at the tones of the closed-loop window:
T = -slope(s) S(s) G(s) / (s C), with the tuning slope in dB/V and its pole (the filter's gate
network) from the envelopes of I and Q, the
detector's sensitivity S(s) in V/dB with two poles, the OTA's transconductance G(s) with its mirror
pole from a parked copy fed the detector's outputs, and C from the open-loop impedance."""

import argparse
import math
import os
import sys

import numpy as np

from iq_figures import MeasureError, data_path, first_crossing, last_crossing, print_figures, read_wrdata

COLUMNS = ("vtune", "inject", "park", "rst", "det_p", "det_n", "copy", "i_p", "i_n", "q_p", "q_n")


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


def phasors(time, signal, start, stop, frequencies):
    grid, samples = uniform(time, signal, start, stop)
    values, _ = tone_fit(grid, samples, frequencies)
    return values


def imbalance_envelope(time, waves, frequency, start, stop, points_per_period=32):
    """Imbalance in dB, |Q| over |I| at the LO, averaged over one LO period at every point."""
    periods = int(math.floor((stop - start) * frequency))
    grid = start + np.arange(periods * points_per_period) / (frequency * points_per_period)
    rotation = np.exp(-2j * math.pi * frequency * grid)
    kernel = np.ones(points_per_period) / points_per_period
    in_phase = np.convolve(np.interp(grid, time, waves["i_p"] - waves["i_n"]) * rotation, kernel, "valid")
    quadrature = np.convolve(np.interp(grid, time, waves["q_p"] - waves["q_n"]) * rotation, kernel, "valid")
    if np.min(np.abs(in_phase)) <= 0:
        raise MeasureError("no LO on the I outputs")
    centres = grid[: len(in_phase)] + (points_per_period - 1) / (2 * frequency * points_per_period)
    return centres, 20 * np.log10(np.abs(quadrature) / np.abs(in_phase))


def weighted_fit(matrix, values, weights):
    """Real least squares of matrix x = values, each tone's real and imaginary rows weighted alike."""
    both = np.concatenate([weights, weights])
    solution, *_ = np.linalg.lstsq(matrix * both[:, None], values * both, rcond=None)
    return solution


def fit_tuning(frequencies, slope, weights):
    """slope(f) = k / (1 + j f b), least squares on 1/slope; returns k and b."""
    scale = frequencies / 1e6
    inverse = 1 / slope
    matrix = np.vstack([np.column_stack([np.ones_like(scale), np.zeros_like(scale)]),
                        np.column_stack([np.zeros_like(scale), scale])])
    a, b = weighted_fit(matrix, np.concatenate([inverse.real, inverse.imag]), weights * abs(slope))
    return 1 / a, b / a


def fit_detector(frequencies, sensitivity, weights):
    """S(f) = S0 / (1 + j f b - f^2 c), least squares on 1/S; returns S0, b and c."""
    scale = frequencies / 1e6
    inverse = 1 / sensitivity
    matrix = np.vstack([np.column_stack([np.ones_like(scale), np.zeros_like(scale), -scale**2]),
                        np.column_stack([np.zeros_like(scale), scale, np.zeros_like(scale)])])
    a, b, c = weighted_fit(matrix, np.concatenate([inverse.real, inverse.imag]), weights * abs(sensitivity))
    return 1 / a, b / a, c / a


def fit_ota(frequencies, transconductance, weights):
    """G(f) = (g0 + j f g1) / (1 + j f v), least squares on G (1 + j f v) = g0 + j f g1."""
    scale = frequencies / 1e6
    matrix = np.vstack([np.column_stack([np.ones_like(scale), np.zeros_like(scale), scale * transconductance.imag]),
                        np.column_stack([np.zeros_like(scale), scale, -scale * transconductance.real])])
    return weighted_fit(matrix, np.concatenate([transconductance.real, transconductance.imag]), weights)


def pole_mhz(b, c):
    """Lower pole of 1 + j f b - f^2 c in MHz, or the natural frequency where the poles are complex."""
    discriminant = b * b - 4 * c
    if discriminant < 0:
        return 1 / math.sqrt(c)
    if b <= 0:
        return float("nan")
    return 2 / (b + math.sqrt(discriminant))


def computed_loop(time, waves, frequency, start, stop, frequencies, opened):
    """Loop gain from the blocks' own responses over the closed-loop window, and its parameters.

    The open-loop window is not used for the blocks, because the parked OTA's output runs to a
    rail there and its input pair then loads the detector differently (10 % less S at tt, 4 GHz)."""
    vtune = phasors(time, waves["vtune"], start, stop, frequencies)
    detector = phasors(time, waves["det_p"] - waves["det_n"], start, stop, frequencies)
    current = phasors(time, -waves["copy"], start, stop, frequencies)
    centres, imbalance = imbalance_envelope(time, waves, frequency, start, stop)
    imbalance_tones = phasors(centres, imbalance, centres[0], centres[-1], frequencies)

    # each block is weighted by the size of its input at the tone, because the loop leaves
    # the low tones small on vtune and so on the detector
    slope, lag = fit_tuning(frequencies, imbalance_tones / vtune, np.abs(vtune) / np.abs(vtune).max())
    if slope >= 0:
        raise MeasureError(f"the imbalance rises with vtune ({slope:.3g} dB/V): the loop's sign is wrong")
    s0, b, c = fit_detector(frequencies, detector / imbalance_tones, np.abs(imbalance_tones) / np.abs(imbalance_tones).max())
    g0, g1, v = fit_ota(frequencies, current / detector, np.abs(detector) / np.abs(detector).max())
    if s0 <= 0 or g0 <= 0:
        raise MeasureError(f"the detector ({s0 * 1e3:.3g} mV/dB) or the OTA's copy ({g0 * 1e6:.3g} uS) has the wrong sign")
    capacitance = float(np.mean((1 / opened).imag / (2 * math.pi * frequencies)))

    def gain(points):
        scale = points / 1e6
        sensitivity = s0 / (1 + 1j * scale * b - scale**2 * c)
        transconductance = (g0 + 1j * scale * g1) / (1 + 1j * scale * v)
        tuning = slope / (1 + 1j * scale * lag)
        return -tuning * sensitivity * transconductance / (2j * math.pi * points * capacitance)

    grid = np.logspace(math.log10(frequencies[0] / 10), math.log10(frequencies[-1] * 3), 4000)
    unity, angle = crossover(grid, gain(grid))
    parameters = {
        "pm_computed_deg": 180.0 + math.degrees(angle),
        "unity_computed_mhz": unity / 1e6,
        "s_mv_per_db": 1e3 * s0,
        "tuning_db_per_v": slope,
        "tuning_pole_mhz": 1 / lag if lag > 0 else float("nan"),
        "gm_us": 1e6 * g0,
        "cap_pf": 1e12 * capacitance,
        "det_pole_mhz": pole_mhz(b, c),
        "mirror_pole_mhz": 1 / v if v > 0 else float("nan"),
    }
    return parameters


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


def loop_figures(time, waves, vdd, frequency, window=100e-9, gap=2e-9, lock_band=10e-3, max_drift=1e-3):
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
    computed = computed_loop(time, waves, frequency, closed_start, closed_stop, frequencies, opened)
    try:
        unity, angle = crossover(frequencies, loop_gain)
    except MeasureError as error:
        raise MeasureError(f"{error}; computed from the blocks: {computed['pm_computed_deg']:.3g} deg "
                           f"at {computed['unity_computed_mhz']:.3g} MHz") from None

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

    margin = 180.0 + math.degrees(angle)
    return {
        "phase_margin_deg": margin,
        "unity_gain_mhz": unity / 1e6,
        "low_tone_phase_deg": math.degrees(float(np.angle(loop_gain[0]))),
        "low_tone_gain": float(abs(loop_gain[0])),
        "lock_ns": 1e9 * (lock - release),
        "drift_mv": 1e3 * drift,
        "vtune_v": level,
        **computed,
        "pm_error_deg": margin - computed["pm_computed_deg"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="loop.dat")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--fin", type=float, default=os.environ.get("SIGNOFF_FIN"))
    parser.add_argument("--window", type=float, default=100e-9)
    arguments = parser.parse_args(argv)

    def compute():
        if not arguments.vdd or not arguments.fin:
            raise MeasureError("the supply and the LO frequency must be given (--vdd, --fin or SIGNOFF_VDD, SIGNOFF_FIN)")
        time, waves = read_wrdata(data_path(arguments.data), COLUMNS)
        return loop_figures(time, waves, arguments.vdd, arguments.fin, window=arguments.window)

    return print_figures("loop_figures", compute)


if __name__ == "__main__":
    sys.exit(main())
