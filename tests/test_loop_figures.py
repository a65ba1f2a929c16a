import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_figures  # noqa: E402


def kicked_loop(unity_gain, pole, step=0.02, kick_at=400e-9, stop=700e-9):
    time = np.arange(0, stop, 20e-12)
    kick = np.where((time > kick_at) & (time < kick_at + 0.5e-9), 20e-6, 0.0)
    vtune = np.full_like(time, 0.8)
    after = time >= kick_at + 0.5e-9
    vtune[after] += step * loop_figures.recovery(time[after] - kick_at - 0.5e-9, unity_gain, pole)
    return time, {"vtune": vtune, "kick": kick, "rst": np.zeros_like(time)}


def test_margin_formula_known_values():
    assert loop_figures.phase_margin_deg(1.0, 1e6) == pytest.approx(90.0, abs=0.01)
    # at wu = p * sqrt(2) the crossover is p, so the margin is 45 degrees
    assert loop_figures.phase_margin_deg(math.sqrt(2), 1.0) == pytest.approx(45.0, abs=1e-6)


@pytest.mark.parametrize("unity_mhz, pole_mhz", [(20, 100), (40, 60), (60, 40), (10, 300)])
def test_fit_recovers_margin(unity_mhz, pole_mhz):
    unity_gain, pole = 2e6 * math.pi * unity_mhz, 2e6 * math.pi * pole_mhz
    time, waves = kicked_loop(unity_gain, pole)
    figures = loop_figures.loop_figures(time, waves, 1.2)
    assert figures["phase_margin_deg"] == pytest.approx(loop_figures.phase_margin_deg(unity_gain, pole), abs=2.0)
    assert figures["step_mv"] == pytest.approx(20.0, rel=0.05)


def test_downward_step_gives_same_margin():
    unity_gain, pole = 2e6 * math.pi * 30, 2e6 * math.pi * 80
    time, up = kicked_loop(unity_gain, pole, step=0.02)
    _, down = kicked_loop(unity_gain, pole, step=-0.02)
    assert loop_figures.loop_figures(time, down, 1.2)["phase_margin_deg"] == pytest.approx(
        loop_figures.loop_figures(time, up, 1.2)["phase_margin_deg"], abs=0.5)


def test_no_recovery_fails():
    time, waves = kicked_loop(1.0, 1e9)
    waves["vtune"] = np.where(time > 400.5e-9, 0.82 + 1e5 * (time - 400.5e-9), 0.8)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, 1.2)


def test_missing_kick_fails():
    time, waves = kicked_loop(2e8, 1e9)
    waves["kick"] = np.zeros_like(time)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, 1.2)


def test_run_too_short_fails():
    time, waves = kicked_loop(2e8, 1e9, stop=450e-9)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, 1.2)


def test_main_missing_file_fails(tmp_path):
    assert loop_figures.main([str(tmp_path / "absent.dat"), "--vdd", "1.2"]) == 1


def test_loop_held_by_reset_fails():
    time, waves = kicked_loop(2e8, 1e9)
    waves["rst"] = np.full_like(time, 1.2)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_figures(time, waves, 1.2)
