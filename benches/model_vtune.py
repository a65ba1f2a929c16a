#!/usr/bin/env python3
"""Locked vtune of the model against the transistors' at one corner and LO frequency."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "lmq_model.sv"
TESTBENCH = ROOT / "benches" / "model_vtune_tb.sv"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

LO_AMPLITUDE = 0.2
TRIM_CODE = 32
VTUNE_STEP = 0.015
BAND = (1.5e9, 8e9)
DET_POINTS = 7
DET_WINDOW = (19e-9, 24e-9)
BUFFER_STOP = 10e-9
BUFFER_PERIODS = 16
LOOP_RELEASE = 5e-9
LOOP_FIRST = 120e-9
LOOP_CHECK = 40e-9
LOOP_STOP = 600e-9
SETTLE_STOP = 0.5e-3
SETTLE_WINDOW = 20e-9
AVERAGE = 2e-9
DRIFT_LIMIT = 1e-3
LOCK_LIMIT_DB = 1.0
LOCK_BAND = 5e-3

# parameters that the bench reads from the model and does not fit
MODEL_CONSTANTS = ("PPF_C_I", "PPF_C_Q", "PPF_V_CM", "R_SOURCE", "DET_F_IN", "DAC_ZERO_CODE")

# ranges outside which a fit is taken as broken
SANE = {
    "PPF_R_POLY": (200.0, 5000.0),
    "PPF_BETA": (1e-3, 1.0),
    "PPF_VTH": (0.0, 1.0),
    "PPF_N": (1.0, 3.0),
    "BUF_GAIN": (0.5, 10.0),
    "BUF_SWING_FACTOR": (0.2, 1.5),
    "DET_K": (0.5, 500.0),
    "DET_A_SAT": (0.02, 5.0),
    "DET_OFFSET_V": (-0.05, 0.05),
    "DAC_STEP_V": (1e-3, 30e-3),
    "OTA_GM": (10e-6, 1e-3),
    "OTA_GAIN_DB": (20.0, 80.0),
    "OTA_V_CAL": (0.2, 1.3),
    "C_VTUNE": (0.5e-12, 10e-12),
}

# lines of an ngspice log that void its results; the netlist repeats kit inverters, which ngspice
# only notes
SPICE_PROBLEM = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|failed|not available|"
    r"invalid|undefined parameter|unable to open|too (few|many) parameters|no such|can't|cannot",
    re.I | re.M)


class BenchError(Exception):
    pass


def check_range(name, value, sane=None):
    low, high = sane or SANE[name]
    if not math.isfinite(value) or not low <= value <= high:
        raise BenchError(f"{name} = {value:.4g} lies outside {low:g} to {high:g}")
    return value


# reading

def read_table(path, columns):
    """A wrdata file with one scale column and the given number of value columns."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable line ({error})") from None
    if table.shape[0] < 4 or table.shape[1] != columns + 1:
        raise BenchError(f"{path}: expected {columns + 1} columns and some rows, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: values that are not numbers")
    return table


def groups(table, column):
    """Rows split by the value in one column, in order of first appearance."""
    keys = list(dict.fromkeys(table[:, column]))
    return [(key, table[table[:, column] == key]) for key in keys]


def echoed(text, name):
    """The number that a deck echoed as 'name value', exactly once."""
    found = re.findall(rf"(?m)^{re.escape(name)} +(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the log has {len(found)} lines '{name} <value>', not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"'{name} {found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def spice_problems(text):
    return [line.strip() for line in text.split("\n")
            if SPICE_PROBLEM.search(line) and "redefinition of .subckt" not in line]


def testbench_result(text):
    """Locked vtune and the rest of the model testbench's one result line."""
    pattern = (r"model vtune (\S+) drift (\S+) imbalance (\S+) detector (\S+) "
               r"amplitude_i (\S+) amplitude_q (\S+) lock_ns (\S+)")
    found = [line for line in text.split("\n") if line.startswith("model ")]
    if len(found) != 1:
        raise BenchError(f"the model testbench printed {len(found)} result lines, not one")
    match = re.fullmatch(pattern, found[0].strip())
    if not match:
        raise BenchError(f"unparsed result line: {found[0]!r}")
    names = ("vtune", "drift", "imbalance_db", "detector_v", "amplitude_i", "amplitude_q", "lock_ns")
    values = {}
    for name, word in zip(names, match.groups()):
        try:
            values[name] = float(word)
        except ValueError:
            raise BenchError(f"model {name} '{word}' is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"model {name} is {word}")
    return values


def model_defaults(text):
    """Default values of the real parameters of lmq_model_analog."""
    start = text.find("module lmq_model_analog")
    if start < 0:
        raise BenchError("the model has no module lmq_model_analog")
    header = text[start:text.find(");", start)]
    found = {}
    for name, value in re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", header):
        found[name] = float(value)
    return found


# fits

def balance_frequency(frequency, balance):
    """Where Q over I in dB rises through 0, interpolated in log frequency; exactly one such crossing."""
    rising = np.nonzero((balance[:-1] < 0) & (balance[1:] >= 0))[0]
    falling = np.nonzero((balance[:-1] >= 0) & (balance[1:] < 0))[0]
    if len(rising) != 1 or len(falling):
        raise BenchError(f"the filter balances {len(rising) + len(falling)} times in the sweep, not once")
    index = rising[0]
    low, high = np.log(frequency[index:index + 2])
    share = -balance[index] / (balance[index + 1] - balance[index])
    return math.exp(low + share * (high - low))


def softplus(x):
    return np.where(x > 30.0, x, np.log1p(np.exp(np.minimum(x, 30.0))))


def channel_conductance(vtune, beta, vth, slope, v_cm, thermal):
    """The model's tuning channel at zero vds: g = beta w softplus(x) sigmoid(x), w = 2 n Ut."""
    width = 2.0 * slope * thermal
    x = (np.asarray(vtune) - v_cm - vth) / width
    return beta * width * softplus(x) / (1.0 + np.exp(-x))


def levenberg_marquardt(residual, start, iterations=200):
    """Least squares of a few parameters with a forward-difference Jacobian."""
    values = np.array(start, dtype=float)
    damping = 1e-3
    error = residual(values)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(values)))
        for index in range(len(values)):
            delta = np.zeros_like(values)
            delta[index] = 1e-6 * max(abs(values[index]), 1e-3)
            jacobian[:, index] = (residual(values + delta) - error) / delta[index]
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial = values + step
        with np.errstate(all="ignore"):
            trial_error = residual(trial)
        if np.all(np.isfinite(trial_error)) and trial_error @ trial_error < error @ error:
            converged = error @ error - trial_error @ trial_error < 1e-14 * (error @ error) + 1e-30
            values, error, damping = trial, trial_error, damping / 3.0
            if converged:
                break
        else:
            damping *= 3.0
            if damping > 1e12:
                break
    return values, error


def fit_tuning(vtunes, centres, c_i, c_q, v_cm, thermal, band=BAND):
    """R_POLY from the centre at vtune = 0, then the channel law fitted to G = 2 pi fc sqrt(C_I C_Q) - 1/R_POLY.

    vtunes starts at 0. The channel is fitted in log conductance over the points whose centre lies
    in the band and above the channel-off centre, where the loop can lock."""
    vtunes, centres = np.asarray(vtunes, float), np.asarray(centres, float)
    if vtunes[0] != 0.0:
        raise BenchError("the sweep does not start at vtune = 0")
    capacitance = math.sqrt(c_i * c_q)
    conductance = 2.0 * math.pi * centres * capacitance
    r_poly = 1.0 / conductance[0]
    channel = conductance - 1.0 / r_poly
    low = max(band[0], 1.15 * centres[0])
    inside = (centres >= low) & (centres <= band[1]) & (channel > 0)
    if inside.sum() < 5:
        raise BenchError(f"{inside.sum()} points of the sweep lie in the band, too few to fit the channel")
    v, g = vtunes[inside], channel[inside]

    # start from the strong-inversion line through the two highest points
    beta = (g[-1] - g[-2]) / (v[-1] - v[-2])
    start = [beta, v[-1] - v_cm - g[-1] / beta, 1.4]

    def residual(p):
        return np.log(channel_conductance(v, p[0], p[1], p[2], v_cm, thermal)) - np.log(g)

    (beta, vth, slope), error = levenberg_marquardt(residual, start)
    return {"PPF_R_POLY": r_poly, "PPF_BETA": beta, "PPF_VTH": vth, "PPF_N": slope,
            "rms": float(np.sqrt(np.mean(error ** 2))), "points": int(inside.sum())}


def balance_vtune(vtunes, centres, frequency):
    """vtune where the measured centre equals frequency, on the rising part of the sweep."""
    vtunes, centres = np.asarray(vtunes, float), np.asarray(centres, float)
    first = int(np.argmin(centres))
    v, f = vtunes[first:], centres[first:]
    if np.any(np.diff(f) <= 0):
        raise BenchError("the centre frequency does not rise steadily with vtune")
    if not f[0] < frequency < f[-1]:
        raise BenchError(f"{frequency / 1e9:.3g} GHz lies outside the swept centres, "
                         f"{f[0] / 1e9:.3g} to {f[-1] / 1e9:.3g} GHz")
    return float(np.interp(math.log(frequency), np.log(f), v))


def filter_output_at_balance(frequency, amplitude, c_i, c_q, r_source):
    """The model's filter output where it balances, wR sqrt(C_I C_Q) = 1: the source divides the emf by
    |1 + R_SOURCE Y|, Y = sum of jwC / (1 + jwRC) over both branches, and the I branch passes 1 / |1 + jwRC_I|."""
    w = 2.0 * math.pi * frequency
    r = 1.0 / (w * math.sqrt(c_i * c_q))
    admittance = sum(1j * w * c / (1.0 + 1j * w * r * c) for c in (c_i, c_q))
    return amplitude / abs(1.0 + r_source * admittance) / abs(1.0 + 1j * w * r * c_i)


def phasor(time_axis, signal, frequency, start, periods, points_per_period=64):
    """Complex amplitude at frequency over whole periods from start."""
    stop = start + periods / frequency
    if start < time_axis[0] or stop > time_axis[-1] * (1 + 1e-9):
        raise BenchError(f"the window {start:.4g} s to {stop:.4g} s lies outside the run")
    grid = start + np.arange(periods * points_per_period) / (frequency * points_per_period)
    return 2.0 * np.mean(np.interp(grid, time_axis, signal) * np.exp(-2j * math.pi * frequency * grid))


def squarer(amplitude, k, a_sat, frequency, f_in):
    """The model's squarer: u = a^2 / (1 + (f/F_IN)^2), out = K u / (1 + u / A_SAT^2)."""
    u = np.asarray(amplitude) ** 2 / (1.0 + (frequency / f_in) ** 2)
    return k * u / (1.0 + u / a_sat ** 2)


def detector_law(amplitudes_i, amplitudes_q, outputs, frequency, f_in):
    """DET_K, DET_A_SAT and an offset fitted to out = sq(a_q) - sq(a_i) + offset at the pin amplitudes.

    F_IN stays the model's, so K carries the input network's loss at this frequency."""
    a_i, a_q, out = (np.asarray(values, float) for values in (amplitudes_i, amplitudes_q, outputs))
    if len(out) < 4:
        raise BenchError(f"{len(out)} detector points, too few for the law")
    largest = int(np.argmax(np.abs(a_q - a_i)))
    if abs(out[largest]) == 0:
        raise BenchError("the detector gives no output")

    # start from the unsaturated law through the most unbalanced point
    scale = 1.0 / (1.0 + (frequency / f_in) ** 2)
    start = [(out[largest] - np.median(out)) / (scale * (a_q[largest] ** 2 - a_i[largest] ** 2)),
             2.0 * float(np.max(np.maximum(a_i, a_q))), 0.0]

    def residual(p):
        return squarer(a_q, p[0], p[1], frequency, f_in) - squarer(a_i, p[0], p[1], frequency, f_in) + p[2] - out

    (k, a_sat, offset), error = levenberg_marquardt(residual, start)
    return k, abs(a_sat), offset, float(np.sqrt(np.mean(error ** 2)))


def settled(time_axis, vtune, stop, window=SETTLE_WINDOW, average=AVERAGE, limit=DRIFT_LIMIT):
    """Mean vtune over the last stretch, and its drift over the settle window; a larger drift fails."""
    if time_axis[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run ends at {time_axis[-1]:.4g} s, before {stop:.4g} s")

    def mean(end):
        inside = (time_axis >= end - average) & (time_axis <= end)
        if inside.sum() < 3:
            raise BenchError(f"too few points before {end:.4g} s")
        return float(np.mean(vtune[inside]))

    last, earlier = mean(stop), mean(stop - window)
    if abs(last - earlier) > limit:
        raise BenchError(f"vtune still drifts by {(last - earlier) * 1e3:.2f} mV over the last "
                         f"{window * 1e9:.0f} ns, so the loop has not settled")
    return last, last - earlier


def lock_time(time_axis, vtune, final, release, band=LOCK_BAND):
    """Release to the last time vtune lies outside the band about its final value."""
    outside = np.nonzero(np.abs(vtune - final) > band)[0]
    return float(time_axis[outside[-1] + 1] - release) if len(outside) else 0.0


# running

class Runner:
    def __init__(self, folder, header, netlist, environment=None):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.environment = environment or os.environ.copy()
        self.cpu = 0.0

    def run(self, command, log):
        start = os.times()
        done = subprocess.run(command, cwd=self.folder, env=self.environment, capture_output=True, text=True)
        end = os.times()
        self.cpu += end.children_user - start.children_user + end.children_system - start.children_system
        text = done.stdout + done.stderr
        (self.folder / log).write_text(text)
        return done.returncode, text

    def spice(self, deck, params, outputs=()):
        """Run a deck of benches/ at this corner; the log's text, or an error."""
        source = (ROOT / "benches" / deck).read_text().split("\n")
        body = "\n".join(source[1:]).replace("$ROOT", str(ROOT))
        values = " ".join(f"{name}={value:.9g}" for name, value in params.items())
        lines = [source[0], f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f".param {values}"] * bool(params)
        path = self.folder / deck
        path.write_text("\n".join(lines) + "\n" + body)
        for name in outputs:
            (self.folder / name).unlink(missing_ok=True)
        code, text = self.run(["ngspice", "-b", path.name], Path(deck).stem + ".log")
        problems = spice_problems(text)
        if code != 0 or problems:
            said = problems[0] if problems else f"exit code {code}"
            raise BenchError(f"{deck}: {said}; see {self.folder / (Path(deck).stem + '.log')}")
        temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if not temperatures:
            raise BenchError(f"{deck} ran no analysis")
        wanted = float(self.environment.get("SIGNOFF_TEMP", "nan"))
        if math.isfinite(wanted) and any(abs(value - wanted) > 0.01 for value in temperatures):
            raise BenchError(f"{deck} ran at {sorted(temperatures)} C, not {wanted:g} C")
        return text

    def model(self, parameters, frequency):
        lines = [f"defparam analog.{name} = {value:.9g};" for name, value in parameters.items()]
        (self.folder / "model_params.svh").write_text("\n".join(lines) + "\n")
        image = self.folder / "model_vtune.vvp"
        image.unlink(missing_ok=True)
        code, text = self.run(["iverilog", "-g2012", "-s", "model_vtune_tb", "-I", str(self.folder),
                               "-o", str(image), str(MODEL), str(TESTBENCH)], "model_compile.log")
        if code != 0:
            raise BenchError(f"iverilog failed: {text.strip()[:300]}")
        code, text = self.run(["vvp", "-n", str(image), f"+fin={frequency:.9g}", f"+amplitude={LO_AMPLITUDE:.9g}"],
                              "model_run.log")
        if code != 0 or re.search(r"(?m)^(ERROR|FATAL|error)", text):
            raise BenchError(f"the model run failed: {text.strip()[:300]}")
        return testbench_result(text)


def characterise(runner, frequency, vdd, temperature, defaults):
    fitted, extra = {"VDD": vdd, "TEMP_C": temperature}, {}
    thermal = BOLTZMANN * (temperature + 273.15) / CHARGE

    # filter centre against vtune, and the buffers' small-signal gain
    runner.spice("model_ppf.sp", {"vt_step": VTUNE_STEP, "vt_top": vdd - 0.1}, ["model_ppf.dat"])
    vtunes, centres, gains = [], [], []
    for vtune, rows in groups(read_table(runner.folder / "model_ppf.dat", 4), 1):
        vtunes.append(vtune)
        centres.append(balance_frequency(rows[:, 0], rows[:, 2]))
        log_frequency = np.log(rows[:, 0])
        gains.append([np.interp(math.log(frequency), log_frequency, rows[:, column]) for column in (3, 4)])
    tuning = fit_tuning(vtunes, centres, defaults["PPF_C_I"], defaults["PPF_C_Q"], defaults["PPF_V_CM"], thermal)
    for name in ("PPF_R_POLY", "PPF_BETA", "PPF_VTH", "PPF_N"):
        fitted[name] = check_range(name, tuning[name])
    if tuning["rms"] > 0.1:
        raise BenchError(f"the channel law misses the filter by {tuning['rms'] * 100:.1f} % rms")
    vt_balance = balance_vtune(vtunes, centres, frequency)
    gain_small = float(np.mean(np.array(gains)[int(np.argmin(np.abs(np.array(vtunes) - vt_balance)))]))
    check_range("BUF_GAIN", gain_small)
    extra.update(ac_balance_v=vt_balance, ppf_fit_rms_pct=tuning["rms"] * 100)

    # filter and buffers in large signal at that vtune
    runner.spice("model_buffer.sp", {"lo_freq": frequency, "lo_amplitude": LO_AMPLITUDE, "vt_hold": vt_balance},
                 ["model_buffer.dat"])
    table = read_table(runner.folder / "model_buffer.dat", 5)
    start = BUFFER_STOP - BUFFER_PERIODS / frequency
    filter_i, filter_q, out_i, out_q = (abs(phasor(table[:, 0], table[:, column], frequency, start, BUFFER_PERIODS))
                                        for column in (1, 2, 3, 4))
    amplitude = (out_i + out_q) / 2.0
    out_cm = float(np.mean(table[table[:, 0] >= start, 5]))

    # the swing factor takes the buffer output over the small-signal gain times the model's own
    # filter output, so it also carries what the model's filter law misses in amplitude
    for name in ("BUF_GAIN_2G", "BUF_GAIN_4G", "BUF_GAIN_6G"):
        fitted[name] = gain_small
    model_filter = filter_output_at_balance(frequency, LO_AMPLITUDE, defaults["PPF_C_I"], defaults["PPF_C_Q"],
                                            defaults["R_SOURCE"])
    fitted["BUF_SWING_FACTOR"] = check_range("BUF_SWING_FACTOR", amplitude / (gain_small * model_filter))
    extra.update(ac_balance_imbalance_db=20 * math.log10(out_q / out_i),
                 buf_large_signal_gain=(out_i / filter_i + out_q / filter_q) / 2.0,
                 filter_amplitude_ratio=model_filter / ((filter_i + filter_q) / 2.0))

    # squarer law about that amplitude, offset at balance, trim step at rest
    text = runner.spice("model_det.sp", {"lo_freq": frequency, "amp_lock": amplitude, "out_cm": out_cm},
                        ["model_det.dat"])
    step = (echoed(text, "trim_code 59") - echoed(text, "trim_code 4")) / 55.0
    fitted["DAC_STEP_V"] = check_range("DAC_STEP_V", step)
    runs = groups(read_table(runner.folder / "model_det.dat", 5), 1)
    if [int(key) for key, _ in runs] != list(range(DET_POINTS)):
        raise BenchError(f"the detector deck wrote runs {[key for key, _ in runs]}, not {DET_POINTS}")
    periods = int((DET_WINDOW[1] - DET_WINDOW[0]) * frequency)
    outputs, commons, pins_i, pins_q = [], [], [], []
    for _, rows in runs:
        inside = (rows[:, 0] >= DET_WINDOW[0]) & (rows[:, 0] <= DET_WINDOW[1])
        if inside.sum() < 10 or rows[-1, 0] < DET_WINDOW[1] * (1 - 1e-6):
            raise BenchError("a detector run ends before its window")
        outputs.append(float(np.mean(rows[inside, 2])))
        commons.append(float(np.mean(rows[inside, 3])))
        start = DET_WINDOW[1] - periods / frequency
        pins_i.append(abs(phasor(rows[:, 0], rows[:, 4], frequency, start, periods)))
        pins_q.append(abs(phasor(rows[:, 0], rows[:, 5], frequency, start, periods)))
    k, a_sat, _, law_rms = detector_law(pins_i, pins_q, outputs, frequency, defaults["DET_F_IN"])
    fitted["DET_K"] = check_range("DET_K", k)
    fitted["DET_A_SAT"] = check_range("DET_A_SAT", a_sat)

    # offset at balance, the last run, less what the law gives for its small pin difference
    balanced = outputs[-1] - (squarer(pins_q[-1], k, a_sat, frequency, defaults["DET_F_IN"])
                              - squarer(pins_i[-1], k, a_sat, frequency, defaults["DET_F_IN"]))
    offset = balanced - step * (TRIM_CODE - defaults["DAC_ZERO_CODE"])
    fitted["DET_OFFSET_V"] = check_range("DET_OFFSET_V", offset)
    extra.update(det_law_rms_mv=law_rms * 1e3, det_balance_mv=balanced * 1e3, det_pin_ratio=echoed(text, "pin_ratio"))

    # ota at the lock level, inputs at the detector's common mode
    text = runner.spice("model_ota.sp", {"vt_hold": vt_balance, "det_cm": commons[-1]})
    gm, conductance = echoed(text, "gm"), echoed(text, "output_conductance")
    if conductance <= 0:
        raise BenchError(f"the ota's output conductance is {conductance:.4g} S")
    fitted["OTA_GM"] = check_range("OTA_GM", gm)
    fitted["OTA_GAIN_DB"] = check_range("OTA_GAIN_DB", 20 * math.log10(gm / conductance))
    fitted["OTA_V_CAL"] = check_range("OTA_V_CAL", echoed(text, "cal_level"))
    fitted["C_VTUNE"] = check_range("C_VTUNE", echoed(text, "capacitance"))
    return fitted, extra


def transistor_loop(runner, frequency):
    runner.spice("model_loop.sp", {"lo_freq": frequency, "lo_amplitude": LO_AMPLITUDE, "t_release": LOOP_RELEASE,
                                   "t_first": LOOP_FIRST, "t_check": LOOP_CHECK, "t_stop": LOOP_STOP,
                                   "settle_stop": SETTLE_STOP},
                 ["model_loop.dat"])
    table = read_table(runner.folder / "model_loop.dat", 3)

    # the deck ends the run where it finds vtune settled, so its last point is the end
    stop = table[-1, 0]
    if stop < LOOP_FIRST * (1 - 1e-6):
        raise BenchError(f"the loop run ends at {stop * 1e9:.1f} ns, before its first check")
    vtune, drift = settled(table[:, 0], table[:, 1], stop)
    periods = int(AVERAGE * 2 * frequency)
    start = stop - periods / frequency
    out_i, out_q = (phasor(table[:, 0], table[:, column], frequency, start, periods) for column in (2, 3))
    imbalance = 20 * math.log10(abs(out_q) / abs(out_i))
    if abs(imbalance) > LOCK_LIMIT_DB:
        raise BenchError(f"the transistor loop settled {imbalance:.2f} dB from balance, so it did not lock")
    lock = lock_time(table[:, 0], table[:, 1], vtune, LOOP_RELEASE)
    return vtune, drift, imbalance, (abs(out_i) + abs(out_q)) / 2, lock, stop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin", type=float, default=os.environ.get("SIGNOFF_FIN"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args()
    try:
        for name in ("fin", "out", "header", "netlist"):
            if getattr(args, name) is None:
                raise BenchError(f"no {name}: run under signoff or give --{name}")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        defaults = model_defaults(MODEL.read_text())
        if missing := [name for name in MODEL_CONSTANTS if name not in defaults]:
            raise BenchError(f"the model has no parameter {', '.join(missing)}")
        runner = Runner(args.out, args.header, args.netlist)

        fitted, extra = characterise(runner, args.fin, vdd, temperature, defaults)
        if unknown := [name for name in fitted if name not in defaults]:
            raise BenchError(f"the model has no parameter {', '.join(unknown)}")
        model = runner.model(fitted, args.fin)
        if abs(model["drift"]) > DRIFT_LIMIT:
            raise BenchError(f"the model's vtune still drifts by {model['drift'] * 1e3:.2f} mV")
        if abs(model["imbalance_db"]) > LOCK_LIMIT_DB:
            raise BenchError(f"the model settled {model['imbalance_db']:.2f} dB from balance, so it did not lock")
        vtune, drift, imbalance, amplitude, lock, stop = transistor_loop(runner, args.fin)
    except (BenchError, OSError, KeyError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "vtune_error_mv": abs(model["vtune"] - vtune) * 1e3,
        "model_vtune_v": model["vtune"],
        "transistor_vtune_v": vtune,
        "ac_balance_v": extra["ac_balance_v"],
        "model_imbalance_db": model["imbalance_db"],
        "transistor_imbalance_db": imbalance,
        "ac_balance_imbalance_db": extra["ac_balance_imbalance_db"],
        "transistor_drift_mv": drift * 1e3,
        "model_amplitude_v": (model["amplitude_i"] + model["amplitude_q"]) / 2,
        "transistor_amplitude_v": amplitude,
        "model_lock_ns": model["lock_ns"],
        "transistor_lock_ns": lock * 1e9,
        "transistor_run_ns": stop * 1e9,
        "ppf_r_poly_ohm": fitted["PPF_R_POLY"],
        "ppf_beta_ma_per_v2": fitted["PPF_BETA"] * 1e3,
        "ppf_vth_v": fitted["PPF_VTH"],
        "ppf_n": fitted["PPF_N"],
        "ppf_fit_rms_pct": extra["ppf_fit_rms_pct"],
        "buf_gain": fitted["BUF_GAIN_4G"],
        "buf_swing_factor": fitted["BUF_SWING_FACTOR"],
        "buf_large_signal_gain": extra["buf_large_signal_gain"],
        "model_filter_amplitude_ratio": extra["filter_amplitude_ratio"],
        "det_k_per_v": fitted["DET_K"],
        "det_a_sat_v": fitted["DET_A_SAT"],
        "det_law_rms_mv": extra["det_law_rms_mv"],
        "det_pin_ratio": extra["det_pin_ratio"],
        "det_offset_mv": fitted["DET_OFFSET_V"] * 1e3,
        "dac_step_mv": fitted["DAC_STEP_V"] * 1e3,
        "ota_gm_us": fitted["OTA_GM"] * 1e6,
        "ota_gain_db": fitted["OTA_GAIN_DB"],
        "ota_v_cal_v": fitted["OTA_V_CAL"],
        "c_vtune_pf": fitted["C_VTUNE"] * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: {runner.cpu:.0f} s of cpu in simulators", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
