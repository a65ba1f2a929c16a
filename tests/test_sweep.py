import importlib.util
from pathlib import Path

# loaded under its own name, because flow/run.py is imported as "run" by its tests
SPEC = importlib.util.spec_from_file_location("sweep_run", Path(__file__).resolve().parent.parent / "sweep" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def test_result_line_known_answer():
    line = "model vtune 0.809310 drift -0.000020 imbalance 0.03900 detector 0.000100 amplitude_i 0.17000 amplitude_q 0.17100 lock_ns 47.50"
    match = run.RESULT.search(line)
    values = list(map(float, match.groups()))
    assert values[0] == 0.80931 and values[2] == 0.039 and values[-1] == 47.5


def test_garbled_result_line_is_not_read():
    assert run.RESULT.search("model vtune nan-ish drift") is None
    assert run.RESULT.search("") is None


def test_figures_of_the_model_bench_line():
    line = "model tt fin=4000000000.0: vtune_error_mv=1.5422, model_vtune_v=0.80931, transistor_vtune_v=0.81085"
    figures = dict((name, float(value)) for name, value in run.FIGURE.findall(line))
    assert figures["transistor_vtune_v"] == 0.81085 and figures["vtune_error_mv"] == 1.5422
