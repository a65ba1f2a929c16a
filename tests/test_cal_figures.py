import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cal_figures  # noqa: E402
import iq_figures  # noqa: E402

FIN = 4e9
VDD = 1.2
NEPER_DB = math.log(10) / 20


def synthetic_cal(offset=-7.3e-3, step=1.2e-3, slope=0.04, open_loop_db=8.0):
    """A SAR on the cal node as the logic runs it, 10 ns a cycle, with a linear DAC."""
    time = np.arange(0, 260e-9, 5e-12)
    ns = 1e-9
    code = np.full_like(time, 32.0)
    az = np.where((time > 10 * ns) & (time < 60 * ns), VDD, 0.0)
    trial = 0
    for index, bit in enumerate(range(5, -1, -1)):
        start = (60 + 20 * index) * ns
        candidate = trial | (1 << bit)
        code[time >= start] = candidate
        az[(time >= start) & (time < start + 10 * ns)] = VDD
        if offset + step * (candidate - 32) - step / 4 <= 0:
            trial = candidate
    code[time >= 180 * ns] = trial
    half = np.where(time >= 180 * ns, VDD, 0.0)
    cal = np.where(time < 190 * ns, VDD, 0.0)
    code[time >= 190 * ns] = trial - 4
    rst = np.where(time < 230 * ns, VDD, 0.0)
    code[time >= 230 * ns] = trial

    detector = offset + step * (code - 32) + np.where(half > 0, step / 4, -step / 4)
    open_loop = cal == 0
    detector = detector + np.where(open_loop, slope * math.tanh(open_loop_db * NEPER_DB) / NEPER_DB, 0.0)
    q_gain = np.where(open_loop, 10 ** (open_loop_db / 20), 1.0)
    i_diff = 0.2 * np.cos(2 * math.pi * FIN * time)
    q_diff = 0.2 * q_gain * np.cos(2 * math.pi * FIN * time + math.pi / 2)
    waves = {
        "det_p": 0.7 + detector / 2, "det_n": 0.7 - detector / 2,
        "i_p": 0.8 + i_diff / 2, "i_n": 0.8 - i_diff / 2, "q_p": 0.8 + q_diff / 2, "q_n": 0.8 - q_diff / 2,
        "en": np.where(time > 10 * ns, VDD, 0.0), "az": az, "cal": cal, "half": half, "rst": rst,
    }
    for index, name in enumerate(iq_figures.TRIM_BITS):
        waves[name] = np.where((code.astype(int) >> (5 - index)) & 1, VDD, 0.0)
    return time, waves, trial


def test_known_offset_and_slope():
    offset, step, slope = -7.3e-3, 1.2e-3, 0.04
    time, waves, trial = synthetic_cal(offset, step, slope)
    figures = cal_figures.cal_figures(time, waves, FIN, VDD)
    assert figures["s_mv_per_db"] == pytest.approx(40.0, rel=0.01)
    assert figures["dac_step_mv"] == pytest.approx(1.2, rel=0.01)
    assert figures["trim_code"] == trial
    assert figures["offset_before_db"] == pytest.approx((offset - step / 4) / slope, abs=1e-3)
    residual = offset + step * (trial - 32) + step / 4
    assert figures["residual_db"] == pytest.approx(residual / slope, abs=1e-3)
    assert abs(figures["residual_db"]) <= 0.5 * step / slope + 1e-6


@pytest.mark.parametrize("offset", [9.1e-3, -12.6e-3])
def test_offset_sign_follows_detector(offset):
    time, waves, _ = synthetic_cal(offset=offset)
    figures = cal_figures.cal_figures(time, waves, FIN, VDD)
    assert math.copysign(1, figures["offset_before_db"]) == math.copysign(1, offset)


def test_sensitivity_undoes_compression():
    assert cal_figures.sensitivity(0.04 * math.tanh(9 * NEPER_DB) / NEPER_DB, 9.0) == pytest.approx(0.04, rel=1e-9)
    assert cal_figures.sensitivity(0.02 * math.tanh(3 * NEPER_DB) / NEPER_DB, 3.0) == pytest.approx(0.02, rel=1e-9)


def test_small_open_loop_step_fails():
    with pytest.raises(iq_figures.MeasureError):
        cal_figures.sensitivity(1e-3, 0.1)


def test_wrong_detector_sign_fails():
    time, waves, _ = synthetic_cal()
    waves["det_p"], waves["det_n"] = waves["det_n"], waves["det_p"]
    with pytest.raises(iq_figures.MeasureError):
        cal_figures.cal_figures(time, waves, FIN, VDD)


def test_search_that_never_ends_fails():
    time, waves, _ = synthetic_cal()
    waves["half"] = np.zeros_like(time)
    with pytest.raises(iq_figures.MeasureError):
        cal_figures.cal_figures(time, waves, FIN, VDD)


def test_main_missing_file_fails(tmp_path):
    assert cal_figures.main([str(tmp_path / "absent.dat"), "--fin", "4e9", "--vdd", "1.2"]) == 1
