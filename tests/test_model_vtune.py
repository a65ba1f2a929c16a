import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_vtune  # noqa: E402
from model_vtune import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_vtune"
C_I, C_Q, V_CM = 143e-15, 150e-15, 0.3
THERMAL = model_vtune.BOLTZMANN * 300.15 / model_vtune.CHARGE


def centre(vtune, r_poly, beta, vth, slope):
    conductance = 1.0 / r_poly + model_vtune.channel_conductance(vtune, beta, vth, slope, V_CM, THERMAL)
    return conductance / (2 * math.pi * math.sqrt(C_I * C_Q))


# filter

def test_balance_frequency_of_a_first_order_split():
    frequency = np.logspace(np.log10(0.3e9), np.log10(100e9), 151)
    balance = 20 * np.log10(frequency / 3.7e9)
    assert model_vtune.balance_frequency(frequency, balance) == pytest.approx(3.7e9, rel=1e-9)


@pytest.mark.parametrize("balance", [np.full(20, -3.0), np.array([-1, 1, -1, 1.0])])
def test_balance_frequency_needs_one_crossing(balance):
    with pytest.raises(BenchError):
        model_vtune.balance_frequency(np.logspace(9, 10, len(balance)), balance)


def test_tuning_fit_returns_the_law_it_was_made_from():
    vtunes = np.concatenate([[0.0], np.arange(0.4, 1.1, 0.015)])
    centres = centre(vtunes, 820.0, 0.062, 0.47, 1.25)
    fit = model_vtune.fit_tuning(vtunes, centres, C_I, C_Q, V_CM, THERMAL)
    assert fit["PPF_R_POLY"] == pytest.approx(820.0, rel=1e-4)
    assert fit["PPF_BETA"] == pytest.approx(0.062, rel=1e-3)
    assert fit["PPF_VTH"] == pytest.approx(0.47, abs=1e-4)
    assert fit["PPF_N"] == pytest.approx(1.25, rel=1e-3)
    assert fit["rms"] < 1e-6


def test_tuning_fit_needs_points_in_the_band():
    vtunes = np.array([0.0, 0.4, 0.5, 0.6])
    with pytest.raises(BenchError):
        model_vtune.fit_tuning(vtunes, centre(vtunes, 820.0, 0.062, 0.47, 1.25), C_I, C_Q, V_CM, THERMAL)


def test_balance_vtune_inverts_the_centre():
    vtunes = np.concatenate([[0.0], np.arange(0.4, 1.1, 0.005)])
    centres = centre(vtunes, 820.0, 0.062, 0.47, 1.25)
    found = model_vtune.balance_vtune(vtunes, centres, 4e9)
    assert centre(found, 820.0, 0.062, 0.47, 1.25) == pytest.approx(4e9, rel=2e-3)
    with pytest.raises(BenchError):
        model_vtune.balance_vtune(vtunes, centres, 90e9)


def test_filter_output_without_a_source_resistance():
    # with R_SOURCE = 0 the I branch alone divides: 1 / sqrt(1 + C_I / C_Q) at balance
    found = model_vtune.filter_output_at_balance(4e9, 0.2, C_I, C_Q, 0.0)
    assert found == pytest.approx(0.2 / math.sqrt(1 + C_I / C_Q), rel=1e-12)
    assert model_vtune.filter_output_at_balance(4e9, 0.2, C_I, C_Q, 50.0) < found


# detector

SHARES = [(0, 1), (1, 0), (0.7, 1), (1, 0.7), (1.3, 1), (1, 1.3), (1, 1)]


def test_detector_law_returns_k_a_sat_and_offset():
    # pins a little off their shares, as the loaded sources leave them
    a_i = [0.97 * 0.22 * i for i, _ in SHARES]
    a_q = [0.96 * 0.22 * q for _, q in SHARES]
    outputs = (model_vtune.squarer(a_q, 19.5, 0.28, 4e9, 1.74e9) - model_vtune.squarer(a_i, 19.5, 0.28, 4e9, 1.74e9)
               + 1.7e-3)
    k, a_sat, offset, rms = model_vtune.detector_law(a_i, a_q, outputs, 4e9, 1.74e9)
    assert k == pytest.approx(19.5, rel=1e-5)
    assert a_sat == pytest.approx(0.28, rel=1e-5)
    assert offset == pytest.approx(1.7e-3, abs=1e-8)
    assert rms < 1e-8


def test_detector_law_needs_points_and_output():
    with pytest.raises(BenchError):
        model_vtune.detector_law([0, 0.2], [0.2, 0], [0.1, -0.1], 4e9, 1.74e9)
    with pytest.raises(BenchError):
        model_vtune.detector_law([0, 0.2, 0.1, 0.2], [0.2, 0, 0.2, 0.1], [0, 0, 0, 0], 4e9, 1.74e9)


# settling and waveforms

def test_settled_loop_reads_its_final_value():
    time = np.linspace(0, 160e-9, 16001)
    vtune = 0.81 * (1 - np.exp(-time / 15e-9))
    value, drift = model_vtune.settled(time, vtune, 160e-9)
    assert value == pytest.approx(0.81, abs=1e-4)
    assert abs(drift) < 1e-3


def test_drifting_loop_fails():
    time = np.linspace(0, 160e-9, 16001)
    vtune = 0.81 * (1 - np.exp(-time / 60e-9))
    with pytest.raises(BenchError, match="drifts"):
        model_vtune.settled(time, vtune, 160e-9)


def test_lock_time_is_the_last_exit_from_the_band():
    time = np.linspace(0, 160e-9, 16001)
    vtune = np.where(time < 45e-9, 0.0, 0.81)
    assert model_vtune.lock_time(time, vtune, 0.81, 5e-9) == pytest.approx(40e-9, abs=2e-11)
    assert model_vtune.lock_time(time, np.full_like(time, 0.81), 0.81, 5e-9) == 0.0


def test_short_loop_run_fails():
    time = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(BenchError):
        model_vtune.settled(time, np.full_like(time, 0.8), 160e-9)


def test_phasor_of_a_sine():
    time = np.linspace(0, 10e-9, 10001)
    signal = 0.3 + 0.224 * np.sin(2 * math.pi * 4e9 * time)
    assert abs(model_vtune.phasor(time, signal, 4e9, 6e-9, 16)) == pytest.approx(0.224, rel=1e-4)
    with pytest.raises(BenchError):
        model_vtune.phasor(time, signal, 4e9, 8e-9, 16)


# reading

def test_garbled_table_fails():
    with pytest.raises(BenchError, match="unreadable"):
        model_vtune.read_table(CASES / "garbled.dat", 4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        model_vtune.read_table(tmp_path / "model_ppf.dat", 4)


def test_table_with_other_columns_fails(tmp_path):
    path = tmp_path / "model_loop.dat"
    np.savetxt(path, np.ones((10, 3)))
    with pytest.raises(BenchError, match="columns"):
        model_vtune.read_table(path, 3)


def test_groups_keep_their_order():
    table = np.array([[1, 0.0, 5], [2, 0.0, 6], [1, 0.4, 7], [1, 0.415, 8]])
    assert [key for key, _ in model_vtune.groups(table, 1)] == [0.0, 0.4, 0.415]


def test_clean_log_reads_its_echoes():
    text = (CASES / "spice_clean.log").read_text()
    assert model_vtune.spice_problems(text) == []
    assert model_vtune.echoed(text, "trim_code 59") == pytest.approx(0.209183)


def test_failed_log_is_caught():
    text = (CASES / "spice_failed.log").read_text()
    assert len(model_vtune.spice_problems(text)) == 2


@pytest.mark.parametrize("text", ["gm 1.2e-4\ngm 1.3e-4\n", "cal_level 0.85\n", "gm nan\n", "gm -\n"])
def test_echo_missing_twice_or_not_a_number_fails(text):
    with pytest.raises(BenchError):
        model_vtune.echoed(text, "gm")


def test_testbench_result_line():
    values = model_vtune.testbench_result((CASES / "model_run.log").read_text())
    assert values["vtune"] == pytest.approx(0.809593)
    assert values["amplitude_q"] == pytest.approx(0.22408)
    assert values["lock_ns"] == pytest.approx(88.5)


NOT_A_NUMBER = "model vtune x drift 0 imbalance 0 detector 0 amplitude_i 0 amplitude_q 0 lock_ns 0\n"


@pytest.mark.parametrize("text", [(CASES / "model_run_garbled.log").read_text(), "", NOT_A_NUMBER])
def test_testbench_result_garbled_or_missing_fails(text):
    with pytest.raises(BenchError):
        model_vtune.testbench_result(text)


def test_model_defaults_hold_what_the_bench_reads():
    defaults = model_vtune.model_defaults(model_vtune.MODEL.read_text())
    for name in model_vtune.MODEL_CONSTANTS:
        assert name in defaults
    assert defaults["PPF_C_I"] > 0


def test_model_defaults_of_another_module_fail():
    with pytest.raises(BenchError):
        model_vtune.model_defaults("module other #(parameter real X = 1.0) ();\nendmodule\n")


def test_command_without_signoff_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_FIN", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["model_vtune.py"])
    assert model_vtune.main() != 0
    assert "=" not in capsys.readouterr().out
