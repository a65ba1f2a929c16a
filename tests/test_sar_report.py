import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from bench_report import ReportError, read_case, read_reset  # noqa: E402

POINTS = ["start", "en_high"]


def test_known_case():
    text = "\n".join([
        "note timing: en 3 ns before an edge",
        "fail timing: done 446.00 ns after en, expected 443 at 575.0 ns",
        "case timing checks 7 failures 1",
        "model/lmq_sar_tb.sv:260: $finish called at 1145500 (1ps)",
    ])
    assert read_case(text, "timing") == (7, 1)


def test_known_reset():
    text = "reset start unknown 0 of 36\nreset en_high unknown 3 of 36\nsummary unknown 3\n"
    assert read_reset(text, POINTS) == {"start": 0, "en_high": 3}


@pytest.mark.parametrize("text", [
    "",
    "note timing: started\n",
    "case timing checks 7 failures\n",
    "case timing checks 7 failures 0\ncase timing checks 7 failures 0\n",
    "case trim_codes checks 7 failures 0\n",
    "case timing checks 0 failures 0\n",
    "case timing checks 7 failures 2\nfail timing: one listed\n",
])
def test_garbled_or_missing_case_fails(text):
    with pytest.raises(ReportError):
        read_case(text, "timing")


@pytest.mark.parametrize("text", [
    "",
    "reset start unknown 0 of 36\n",
    "reset start unknown 0 of 36\nreset en_high unknown x of 36\n",
    "reset start unknown 0 of 36\nreset en_high unknown 40 of 36\n",
    "reset start unknown 0 of 36\nreset en_high unknown 0 of 36\nreset extra unknown 0 of 36\n",
])
def test_garbled_or_missing_reset_fails(text):
    with pytest.raises(ReportError):
        read_reset(text, POINTS)
