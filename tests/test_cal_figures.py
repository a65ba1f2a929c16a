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


def synthetic_cal(offset=-7.3e-3, step=1.2e-3, slope=0.04, open_loop_db=8.0, ota=0.0, level=0.86, drift=0.0):
    """A SAR on the cal node as the logic runs it, 10 ns a cycle, with a linear DAC.

    The comparator fires on clock edges 0.4 ns before each 10 ns mark. The trim moves to the
    pre-check code 0.1 ns after the edge that clears cal and before cal itself falls, as trim5
    does in the macro. The parked OTA integrates the detector's output plus ota at 1e9 V/s a volt,
    and cref steps by drift at every trial."""
    time = np.arange(0, 260e-9, 5e-12)
    ns = 1e-9
    code = np.full_like(time, 32.0)
    az = np.where((time > 10 * ns) & (time < 60 * ns), VDD, 0.0)
    cref = np.full_like(time, level)
    trial = 0
    for index, bit in enumerate(range(5, -1, -1)):
        start = (60 + 20 * index) * ns
        candidate = trial | (1 << bit)
        code[time >= start] = candidate
        az[(time >= start) & (time < start + 10 * ns)] = VDD
        cref[time >= start] = level + drift * (index + 1)
        if offset + ota + step * (candidate - 32) - step / 4 <= 0:
            trial = candidate
    code[time >= 180 * ns] = trial
    az[(time >= 180 * ns) & (time < 215 * ns)] = VDD
    az[(time >= 220 * ns) & (time < 230 * ns)] = VDD
    half = np.where(time >= 180 * ns, VDD, 0.0)
    cal = np.where(time < 190 * ns, VDD, 0.0)
    code[time >= 189.7 * ns] = trial - 4
    rst = np.where(time < 230 * ns, VDD, 0.0)
    code[time >= 230 * ns] = trial
    clk = np.where(((time + 0.4 * ns) % (10 * ns)) < 5 * ns, VDD, 0.0)

    detector = offset + step * (code - 32) + np.where(half > 0, step / 4, -step / 4)
    open_loop = cal == 0
    detector = detector + np.where(open_loop, slope * math.tanh(open_loop_db * NEPER_DB) / NEPER_DB, 0.0)
    out = cref.copy()
    for index in range(6):
        start = (70 + 20 * index) * ns
        inside = (time >= start) & (time < start + 10 * ns)
        out[inside] += 1e9 * (detector[inside] + ota) * (time[inside] - start)
    q_gain = np.where(open_loop, 10 ** (open_loop_db / 20), 1.0)
    i_diff = 0.2 * np.cos(2 * math.pi * FIN * time)
    q_diff = 0.2 * q_gain * np.cos(2 * math.pi * FIN * time + math.pi / 2)
    waves = {
        "det_p": 0.7 + detector / 2, "det_n": 0.7 - detector / 2,
        "i_p": 0.8 + i_diff / 2, "i_n": 0.8 - i_diff / 2, "q_p": 0.8 + q_diff / 2, "q_n": 0.8 - q_diff / 2,
        "en": np.where(time > 10 * ns, VDD, 0.0), "az": az, "cal": cal, "half": half, "rst": rst,
        "clk": clk, "out": out, "cref": cref,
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


def test_ota_share_and_total_residual():
    offset, step, slope, ota = -7.3e-3, 1.2e-3, 0.04, 1.9e-3
    time, waves, trial = synthetic_cal(offset, step, slope, ota=ota)
    figures = cal_figures.cal_figures(time, waves, FIN, VDD)
    residual = offset + step * (trial - 32) + step / 4
    assert figures["residual_db"] == pytest.approx(residual / slope, abs=1e-3)
    assert figures["ota_offset_db"] == pytest.approx(ota / slope, abs=2e-3)
    assert figures["total_residual_db"] == pytest.approx((residual + ota) / slope, abs=2e-3)
    assert abs(figures["total_residual_db"]) <= 0.5 * step / slope + 2e-3


def test_level_spread():
    time, waves, _ = synthetic_cal(drift=-2e-3)
    figures = cal_figures.cal_figures(time, waves, FIN, VDD)
    assert figures["cal_level_v"] == pytest.approx(0.86 - 12e-3, abs=1e-6)
    assert figures["cal_level_spread_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["cal_level_precheck_mv"] == pytest.approx(0.0, abs=1e-3)


def test_trim_moving_before_cal_falls_is_read():
    """The pre-check code arrives 0.1 ns after the clock edge and 0.3 ns before cal falls."""
    time, waves, trial = synthetic_cal()
    assert cal_figures.cal_figures(time, waves, FIN, VDD)["trim_code"] == trial


@pytest.mark.parametrize("broken", ["cal", "rst"])
def test_failed_sequence_prints_nothing(tmp_path, capsys, broken):
    """A run in which cal never falls, or the pre-check fails and rst stays set, prints no figure."""
    time, waves, _ = synthetic_cal()
    waves[broken] = np.full_like(time, VDD)
    columns = []
    for name in cal_figures.COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "cal.dat", np.column_stack(columns))
    assert cal_figures.main([str(tmp_path / "cal.dat"), "--fin", "4e9", "--vdd", "1.2"]) == 1
    assert capsys.readouterr().out == ""
