import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_figures  # noqa: E402

VDD = 1.2
CINT = 2e-12
FIN = 1e9
SENSITIVITY = 0.03
TUNING = -20.0
TONES = [(10e6, 0.25e-6, 90), (20e6, 0.5e-6, 30), (30e6, 0.75e-6, 150), (50e6, 1.25e-6, 270), (70e6, 1.75e-6, 210)]


def three_pole_gain(frequency, unity, first_pole, second_pole):
    s = 2j * math.pi * frequency
    return 2 * math.pi * unity / s / (1 + s / (2 * math.pi * first_pole)) / (1 + s / (2 * math.pi * second_pole))


def true_margin(unity, first_pole, second_pole):
    frequencies = np.logspace(5, 10, 200001)
    gain = three_pole_gain(frequencies, unity, first_pole, second_pole)
    index = np.nonzero(np.abs(gain) < 1)[0][0]
    return 180.0 + math.degrees(np.angle(gain[index]))


def injected_loop(unity, first_pole, second_pole, release=5e-9, park=402e-9, stop=506e-9, lock_tau=30e-9, level=0.8,
                  copy_error=1.0):
    """vtune of a loop T = wu/s/(1+s/p1)/(1+s/p2) on Cint, closed until park and open after it.

    The loop is split into a tuning slope of TUNING dB/V, a detector of SENSITIVITY V/dB with the
    first pole and an OTA with the second, whose parked copy reads copy_error times its current."""
    time = np.arange(0, stop, 50e-12)
    inject = np.zeros_like(time)
    vtune = np.where(time > release, level * (1 - np.exp(-(time - release) / lock_tau)), 0.0)
    detector = np.full_like(time, 2e-3)
    imbalance = np.zeros_like(time)
    copy = np.zeros_like(time)
    transconductance = 2 * math.pi * unity * CINT / (-TUNING * SENSITIVITY)
    for frequency, amplitude, degrees in TONES:
        phase = math.radians(degrees)
        s = 2j * math.pi * frequency
        inject += amplitude * np.sin(2 * math.pi * frequency * time + phase)
        admittance = s * CINT
        closed = 1 / (admittance * (1 + three_pole_gain(frequency, unity, first_pole, second_pole)))
        response = np.where(time < park, closed, 1 / admittance)
        # a sine of current is the imaginary part of its phasor, and so is the voltage
        carrier = amplitude * response * np.exp(1j * (2 * math.pi * frequency * time + phase))
        vtune += np.imag(carrier)
        sensitivity = SENSITIVITY / (1 + s / (2 * math.pi * first_pole))
        gain = transconductance / (1 + s / (2 * math.pi * second_pole))
        imbalance += np.imag(TUNING * carrier)
        detector += np.imag(sensitivity * TUNING * carrier)
        copy -= copy_error * np.imag(gain * sensitivity * TUNING * carrier)
    rst = np.where(time < release, VDD, 0.0)
    park_wave = np.where((time < release) | (time >= park), VDD, 0.0)
    lo = 2 * math.pi * FIN * time
    in_phase = 0.2 * np.cos(lo)
    quadrature = 0.2 * 10 ** (imbalance / 20) * np.sin(lo)
    return time, {"vtune": vtune, "inject": inject, "park": park_wave, "rst": rst,
                  "det_p": 0.6 + detector / 2, "det_n": 0.6 - detector / 2, "copy": copy,
                  "i_p": 0.9 + in_phase / 2, "i_n": 0.9 - in_phase / 2, "q_p": 0.9 + quadrature / 2, "q_n": 0.9 - quadrature / 2}


@pytest.mark.parametrize("unity, first_pole, second_pole", [(20e6, 100e6, 300e6), (25e6, 50e6, 200e6), (15e6, 400e6, 400e6)])
def test_three_pole_loop_margin(unity, first_pole, second_pole):
    time, waves = injected_loop(unity, first_pole, second_pole)
    figures = loop_figures.loop_figures(time, waves, VDD, FIN)
    assert figures["phase_margin_deg"] == pytest.approx(true_margin(unity, first_pole, second_pole), abs=2.0)
    assert figures["low_tone_phase_deg"] == pytest.approx(-90.0 - math.degrees(math.atan(10 / first_pole * 1e6)
                                                          + math.atan(10 / second_pole * 1e6)), abs=0.5)


def test_margins_in_both_orders():
    """A worse loop reads a smaller margin, whichever is run first."""
    good = loop_figures.loop_figures(*injected_loop(15e6, 400e6, 400e6), VDD, FIN)["phase_margin_deg"]
    poor = loop_figures.loop_figures(*injected_loop(25e6, 50e6, 200e6), VDD, FIN)["phase_margin_deg"]
    assert good > poor + 20


def test_step_in_the_baseline_fails():
    time, waves = injected_loop(20e6, 100e6, 300e6)
    waves["vtune"] = waves["vtune"] + np.where(time > 350e-9, 5e-3, 0.0)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, VDD, FIN)


def test_window_too_soon_after_lock_fails():
    """A lock that ends 80 ns before the window leaves less than five time constants at 20 MHz."""
    time, waves = injected_loop(20e6, 100e6, 300e6, lock_tau=90e-9)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, VDD, FIN)


def test_never_released_fails():
    time, waves = injected_loop(20e6, 100e6, 300e6)
    waves["rst"] = np.full_like(time, VDD)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, VDD, FIN)


def test_no_crossing_in_the_tones_fails():
    time, waves = injected_loop(150e6, 1e9, 1e9)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, VDD, FIN)


def test_main_missing_file_fails(tmp_path):
    assert loop_figures.main([str(tmp_path / "absent.dat"), "--vdd", "1.2", "--fin", "1e9"]) == 1


def test_main_prints_margin(tmp_path, capsys):
    time, waves = injected_loop(20e6, 100e6, 300e6)
    columns = []
    for name in loop_figures.COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "loop.dat", np.column_stack(columns))
    assert loop_figures.main([str(tmp_path / "loop.dat"), "--vdd", "1.2", "--fin", "1e9"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["phase_margin_deg"]) == pytest.approx(true_margin(20e6, 100e6, 300e6), abs=2.0)


@pytest.mark.parametrize("unity, first_pole, second_pole", [(20e6, 100e6, 300e6), (25e6, 50e6, 200e6), (35e6, 90e6, 85e6)])
def test_computed_margin_agrees(unity, first_pole, second_pole):
    figures = loop_figures.loop_figures(*injected_loop(unity, first_pole, second_pole), VDD, FIN)
    assert figures["pm_computed_deg"] == pytest.approx(true_margin(unity, first_pole, second_pole), abs=0.5)
    assert figures["unity_computed_mhz"] == pytest.approx(figures["unity_gain_mhz"], rel=0.05)
    assert figures["s_mv_per_db"] == pytest.approx(1e3 * SENSITIVITY, rel=0.02)
    assert figures["tuning_db_per_v"] == pytest.approx(TUNING, rel=0.02)
    assert figures["cap_pf"] == pytest.approx(1e12 * CINT, rel=0.01)
    assert figures["det_pole_mhz"] == pytest.approx(first_pole / 1e6, rel=0.05)
    assert figures["mirror_pole_mhz"] == pytest.approx(second_pole / 1e6, rel=0.05)
    assert abs(figures["pm_error_deg"]) < 2.0


def test_cross_check_exposes_a_wrong_block():
    """A copy that reads twice the OTA's current moves the computed margin well away."""
    figures = loop_figures.loop_figures(*injected_loop(20e6, 100e6, 300e6, copy_error=2.0), VDD, FIN)
    assert figures["gm_us"] > 1.9 * 2e6 * math.pi * 20e6 * CINT / (-TUNING * SENSITIVITY)
    assert abs(figures["pm_error_deg"]) > 10.0
