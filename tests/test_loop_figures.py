import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_figures  # noqa: E402

VDD = 1.2
CINT = 2e-12
TONES = [(10e6, 0.25e-6, 90), (20e6, 0.5e-6, 30), (30e6, 0.75e-6, 150), (50e6, 1.25e-6, 270), (70e6, 1.75e-6, 210)]


def three_pole_gain(frequency, unity, first_pole, second_pole):
    s = 2j * math.pi * frequency
    return 2 * math.pi * unity / s / (1 + s / (2 * math.pi * first_pole)) / (1 + s / (2 * math.pi * second_pole))


def true_margin(unity, first_pole, second_pole):
    frequencies = np.logspace(5, 10, 200001)
    gain = three_pole_gain(frequencies, unity, first_pole, second_pole)
    index = np.nonzero(np.abs(gain) < 1)[0][0]
    return 180.0 + math.degrees(np.angle(gain[index]))


def injected_loop(unity, first_pole, second_pole, release=5e-9, park=402e-9, stop=506e-9, lock_tau=30e-9, level=0.8):
    """vtune of a loop T = wu/s/(1+s/p1)/(1+s/p2) on Cint, closed until park and open after it."""
    time = np.arange(0, stop, 50e-12)
    inject = np.zeros_like(time)
    vtune = np.where(time > release, level * (1 - np.exp(-(time - release) / lock_tau)), 0.0)
    for frequency, amplitude, degrees in TONES:
        phase = math.radians(degrees)
        inject += amplitude * np.sin(2 * math.pi * frequency * time + phase)
        admittance = 2j * math.pi * frequency * CINT
        closed = 1 / (admittance * (1 + three_pole_gain(frequency, unity, first_pole, second_pole)))
        response = np.where(time < park, closed, 1 / admittance)
        # a sine of current is the imaginary part of its phasor, and so is the voltage
        vtune += np.imag(amplitude * response * np.exp(1j * (2 * math.pi * frequency * time + phase)))
    rst = np.where(time < release, VDD, 0.0)
    park_wave = np.where((time < release) | (time >= park), VDD, 0.0)
    return time, {"vtune": vtune, "inject": inject, "park": park_wave, "rst": rst}


@pytest.mark.parametrize("unity, first_pole, second_pole", [(20e6, 100e6, 300e6), (25e6, 50e6, 200e6), (15e6, 400e6, 400e6)])
def test_three_pole_loop_margin(unity, first_pole, second_pole):
    time, waves = injected_loop(unity, first_pole, second_pole)
    figures = loop_figures.loop_figures(time, waves, VDD)
    assert figures["phase_margin_deg"] == pytest.approx(true_margin(unity, first_pole, second_pole), abs=2.0)
    assert figures["low_tone_phase_deg"] == pytest.approx(-90.0 - math.degrees(math.atan(10 / first_pole * 1e6)
                                                          + math.atan(10 / second_pole * 1e6)), abs=0.5)


def test_margins_in_both_orders():
    """A worse loop reads a smaller margin, whichever is run first."""
    good = loop_figures.loop_figures(*injected_loop(15e6, 400e6, 400e6), VDD)["phase_margin_deg"]
    poor = loop_figures.loop_figures(*injected_loop(25e6, 50e6, 200e6), VDD)["phase_margin_deg"]
    assert good > poor + 20


def test_step_in_the_baseline_fails():
    time, waves = injected_loop(20e6, 100e6, 300e6)
    waves["vtune"] = waves["vtune"] + np.where(time > 350e-9, 5e-3, 0.0)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, VDD)


def test_window_too_soon_after_lock_fails():
    """A lock that ends 80 ns before the window leaves less than five time constants at 20 MHz."""
    time, waves = injected_loop(20e6, 100e6, 300e6, lock_tau=90e-9)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, VDD)


def test_never_released_fails():
    time, waves = injected_loop(20e6, 100e6, 300e6)
    waves["rst"] = np.full_like(time, VDD)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, VDD)


def test_no_crossing_in_the_tones_fails():
    time, waves = injected_loop(150e6, 1e9, 1e9)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, VDD)


def test_main_missing_file_fails(tmp_path):
    assert loop_figures.main([str(tmp_path / "absent.dat"), "--vdd", "1.2"]) == 1


def test_main_prints_margin(tmp_path, capsys):
    time, waves = injected_loop(20e6, 100e6, 300e6)
    columns = []
    for name in loop_figures.COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "loop.dat", np.column_stack(columns))
    assert loop_figures.main([str(tmp_path / "loop.dat"), "--vdd", "1.2"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["phase_margin_deg"]) == pytest.approx(true_margin(20e6, 100e6, 300e6), abs=2.0)
