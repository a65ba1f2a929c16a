import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import nolo_figures  # noqa: E402

VDD = 1.2


def restarting_run(cycles=2, vtune_level=0.0, done_at=None, stop=340e-9):
    """en at 12 ns, the pre-check clears cal at 140 ns of each 150 ns pass and the next pass sets it again."""
    time = np.arange(0, stop, 10e-12)
    enable = 12e-9
    cal = np.full_like(time, VDD)
    for index in range(cycles):
        clear = enable + 140e-9 + index * 150e-9
        cal[(time > clear) & (time < clear + 10e-9)] = 0.0
    waves = {
        "vtune": np.full_like(time, vtune_level),
        "rst": np.full_like(time, VDD),
        "cal": cal,
        "en": np.where(time > enable, VDD, 0.0),
        "done": np.where(time > done_at, VDD, 0.0) if done_at else np.zeros_like(time),
    }
    return time, waves


def test_quiet_run():
    figures = nolo_figures.nolo_figures(*restarting_run(), VDD)
    assert figures["done_high_ns"] == 0.0
    assert figures["restarts"] == 2
    assert figures["releases"] == 0
    assert figures["vtune_restart_mv"] == pytest.approx(0.0)


def test_done_rising_is_counted():
    figures = nolo_figures.nolo_figures(*restarting_run(done_at=240e-9), VDD)
    assert figures["done_high_ns"] == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("level_mv", [35.0, -35.0])
def test_vtune_away_from_zero_at_restart(level_mv):
    figures = nolo_figures.nolo_figures(*restarting_run(vtune_level=level_mv * 1e-3), VDD)
    assert figures["vtune_restart_mv"] == pytest.approx(level_mv, abs=0.01)


def test_no_restart_gives_no_level():
    figures = nolo_figures.nolo_figures(*restarting_run(cycles=0), VDD)
    assert figures["restarts"] == 0
    assert np.isnan(figures["vtune_restart_mv"])


def test_missing_file_fails(tmp_path):
    assert nolo_figures.main([str(tmp_path / "absent.dat"), "--vdd", "1.2"]) == 1
