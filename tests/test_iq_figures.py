import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import iq_figures  # noqa: E402

FIN = 4e9
VDD = 1.2


def tone(time, amplitude, degrees, frequency=FIN):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))


def uniform_time(stop, step=2e-12):
    return np.arange(0, stop, step)


@pytest.mark.parametrize("imbalance_db, error_deg", [(0.3, 2.0), (-0.3, -2.0), (6.0206, 0.0), (0.0, -7.5)])
def test_quadrature_known_answer(imbalance_db, error_deg):
    time = uniform_time(20e-9)
    i_wave = tone(time, 0.2, 10.0)
    q_wave = tone(time, 0.2 * 10 ** (imbalance_db / 20), 10.0 + 90.0 + error_deg)
    imbalance, phase_error = iq_figures.quadrature(time, i_wave, q_wave, FIN, 2e-9, 40)
    assert imbalance == pytest.approx(imbalance_db, abs=0.005)
    assert phase_error == pytest.approx(error_deg, abs=0.02)


def test_quadrature_q_lagging_reads_as_large_error():
    time = uniform_time(20e-9)
    imbalance, phase_error = iq_figures.quadrature(time, tone(time, 0.2, 0), tone(time, 0.2, -90), FIN, 2e-9, 40)
    assert abs(phase_error) == pytest.approx(180.0, abs=0.05)


def test_quadrature_uneven_time_steps():
    generator = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 20e-9], generator.uniform(0, 20e-9, 30000)]))
    imbalance, phase_error = iq_figures.quadrature(time, tone(time, 0.1, 0), tone(time, 0.11, 91.0), FIN, 2e-9, 40)
    assert imbalance == pytest.approx(20 * math.log10(1.1), abs=0.01)
    assert phase_error == pytest.approx(1.0, abs=0.05)


def test_window_outside_run_fails():
    time = uniform_time(5e-9)
    with pytest.raises(iq_figures.MeasureError):
        iq_figures.quadrature(time, tone(time, 0.2, 0), tone(time, 0.2, 90), FIN, 1e-9, 40)


def test_image_rejection_known_values():
    assert iq_figures.image_rejection_db(1.0, 2.5) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(1.25))), abs=1e-6)
    gain = 10 ** (0.5 / 20)
    assert iq_figures.image_rejection_db(gain, 0.0) == pytest.approx(10 * math.log10((1 + gain) ** 2 / (1 - gain) ** 2), abs=1e-6)
    assert iq_figures.image_rejection_db(1.0, 2.5) > iq_figures.image_rejection_db(1.0, 5.0)


def test_settling_time_picks_last_excursion():
    times = np.arange(10) * 1.0
    values = [5, 3, 0.05, 0.5, 0.02, 0.01, 0.0, 0.0, 0.0, 0.0]
    assert iq_figures.settling_time(times, values, 0.0, 0.1) == 4.0
    assert iq_figures.settling_time(times, [0.0] * 10, 0.0, 0.1) == 0.0
    assert iq_figures.settling_time(times, [0.0] * 9 + [1.0], 0.0, 0.1) is None


def test_trim_code_bit_order():
    assert iq_figures.trim_code([1.2, 0, 0, 0, 0, 0], VDD) == 32
    assert iq_figures.trim_code([0, 0, 0, 0, 0, 1.2], VDD) == 1
    assert iq_figures.trim_code([1.2, 0, 1.2, 0, 0, 1.2], VDD) == 41


def synthetic_lock(time, i_amplitude=0.2, q_amplitude=None):
    """en at 10 ns, release at 100 ns, imbalance 6 dB decaying to 0.2 dB with 30 ns, phase error 1.5 degrees."""
    enable, release, tau = 10e-9, 100e-9, 30e-9
    imbalance = np.where(time < release, 6.0, 0.2 + 5.8 * np.exp(-(time - release) / tau))
    ramp = lambda start: np.where(time > start, VDD, 0.0)  # noqa: E731
    i_diff = tone(time, i_amplitude, 0.0)
    q_diff = tone(time, (q_amplitude or i_amplitude) * 10 ** (imbalance / 20), 91.5)
    waves = {
        "i_p": 0.8 + i_diff / 2, "i_n": 0.8 - i_diff / 2, "q_p": 0.8 + q_diff / 2, "q_n": 0.8 - q_diff / 2,
        "vtune": np.clip((time - release) * 5e6, 0, 0.9), "rst": VDD - ramp(release), "en": ramp(enable),
        "done": ramp(300e-9), "idd": np.full_like(time, -8e-3),
    }
    for index, name in enumerate(iq_figures.TRIM_BITS):
        waves[name] = np.full_like(time, VDD if (41 >> (5 - index)) & 1 else 0.0)
    return waves


def test_lock_figures_known_waveform():
    time = uniform_time(410e-9, 5e-12)
    figures = iq_figures.lock_figures(time, synthetic_lock(time), FIN, VDD)
    assert figures["imbalance_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.03)
    expected_settle = 100e-9 + 30e-9 * math.log(5.8 / 0.1) - 10e-9
    assert figures["t_settle_ns"] == pytest.approx(1e9 * expected_settle, abs=2.5)
    assert figures["vtune_start_mv"] == pytest.approx(0.0, abs=1.0)
    assert figures["power_mw"] == pytest.approx(9.6, rel=1e-6)
    assert figures["swing_mvpp"] == pytest.approx(400.0, rel=0.01)
    assert figures["done_ns"] == pytest.approx(290.0, abs=0.1)
    assert figures["trim_code"] == 41


@pytest.mark.parametrize("i_amplitude, q_amplitude, smaller", [(0.2, 0.15, "i"), (0.15, 0.2, "i")])
def test_swing_is_the_smaller_of_i_and_q(i_amplitude, q_amplitude, smaller):
    time = uniform_time(410e-9, 5e-12)
    waves = synthetic_lock(time, i_amplitude, q_amplitude)
    figures = iq_figures.lock_figures(time, waves, FIN, VDD)
    i_pp = 2e3 * i_amplitude
    q_pp = 2e3 * q_amplitude * 10 ** (0.2 / 20)
    assert figures["swing_mvpp"] == pytest.approx(min(i_pp, q_pp), rel=0.01)


def write_table(path, time, waves):
    columns = []
    for name in iq_figures.COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_main_prints_figures(tmp_path, capsys):
    time = uniform_time(410e-9, 5e-12)
    write_table(tmp_path / "lock.dat", time, synthetic_lock(time))
    assert iq_figures.main([str(tmp_path / "lock.dat"), "--fin", str(FIN), "--vdd", str(VDD)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["imbalance_db"]) == pytest.approx(0.2, abs=0.01)


def test_main_missing_file_fails(tmp_path):
    assert iq_figures.main([str(tmp_path / "absent.dat"), "--fin", "4e9", "--vdd", "1.2"]) == 1


def test_main_garbled_file_fails(tmp_path):
    path = tmp_path / "lock.dat"
    path.write_text("0 1 2\nnot numbers here\n")
    assert iq_figures.main([str(path), "--fin", "4e9", "--vdd", "1.2"]) == 1


def test_main_wrong_columns_fails(tmp_path):
    path = tmp_path / "lock.dat"
    np.savetxt(path, np.zeros((100, 6)))
    assert iq_figures.main([str(path), "--fin", "4e9", "--vdd", "1.2"]) == 1


def test_main_without_frequency_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FIN", raising=False)
    time = uniform_time(410e-9, 5e-12)
    write_table(tmp_path / "lock.dat", time, synthetic_lock(time))
    assert iq_figures.main([str(tmp_path / "lock.dat"), "--vdd", "1.2"]) == 1


def test_never_released_fails():
    time = uniform_time(410e-9, 5e-12)
    waves = synthetic_lock(time)
    waves["rst"] = np.full_like(time, VDD)
    with pytest.raises(iq_figures.MeasureError):
        iq_figures.lock_figures(time, waves, FIN, VDD)


def test_done_never_rising_gives_done_ns_alone():
    time = uniform_time(410e-9, 5e-12)
    waves = synthetic_lock(time)
    waves["done"] = np.zeros_like(time)
    figures = iq_figures.lock_figures(time, waves, FIN, VDD)
    assert list(figures) == ["done_ns"]
    assert math.isnan(figures["done_ns"])


def test_done_never_rising_prints_no_lock_figure(tmp_path, capsys):
    time = uniform_time(410e-9, 5e-12)
    waves = synthetic_lock(time)
    waves["done"] = np.zeros_like(time)
    write_table(tmp_path / "lock.dat", time, waves)
    assert iq_figures.main([str(tmp_path / "lock.dat"), "--fin", str(FIN), "--vdd", str(VDD)]) == 0
    assert capsys.readouterr().out.strip() == "done_ns = nan"


def test_window_shorter_than_100_ns_fails():
    time = uniform_time(380e-9, 5e-12)
    with pytest.raises(iq_figures.MeasureError):
        iq_figures.lock_figures(time, synthetic_lock(time), FIN, VDD)


def test_done_before_release_fails():
    time = uniform_time(410e-9, 5e-12)
    waves = synthetic_lock(time)
    waves["done"] = np.where(time > 50e-9, VDD, 0.0)
    with pytest.raises(iq_figures.MeasureError):
        iq_figures.lock_figures(time, waves, FIN, VDD)


def test_final_window_still_ringing_shows_drift():
    """A 0.3 dB ring decaying with 40 ns: the window's halves disagree and settling is late."""
    time = uniform_time(420e-9, 5e-12)
    waves = synthetic_lock(time)
    ring = 0.3 * np.exp(-(time - 300e-9) / 40e-9) * (time > 300e-9)
    q_diff = (waves["q_p"] - waves["q_n"]) * 10 ** (ring / 20)
    waves["q_p"], waves["q_n"] = 0.8 + q_diff / 2, 0.8 - q_diff / 2
    figures = iq_figures.lock_figures(time, waves, FIN, VDD)
    assert figures["window_drift_db"] < -0.05
    assert figures["t_settle_ns"] > 290.0


@pytest.mark.parametrize("start_mv, dip_mv", [(7.0, -12.0), (-7.0, -15.0)])
def test_vtune_start_and_lowest_excursion(start_mv, dip_mv):
    """Known non-zero values, so a factor of 2 or a flipped sign is caught."""
    time = uniform_time(410e-9, 5e-12)
    waves = synthetic_lock(time)
    vtune = np.where(time < 100e-9, 1e-3 * start_mv, 1e-3 * start_mv + (time - 100e-9) * 5e6)
    dip = (time > 150e-9) & (time < 151e-9)
    vtune[dip] = 1e-3 * dip_mv
    waves["vtune"] = vtune
    figures = iq_figures.lock_figures(time, waves, FIN, VDD)
    assert figures["vtune_start_mv"] == pytest.approx(start_mv, abs=0.2)
    assert figures["vtune_min_mv"] == pytest.approx(min(dip_mv, start_mv), abs=0.01)
