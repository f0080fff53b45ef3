# ---------------------------------------------------------------------------
# test_check.py    tests of the model comparison
# ---------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import check  # noqa: E402
import fit  # noqa: E402
from measure import MeasureError  # noqa: E402


def run_of(text):
    return fit.Run("", text)


def zap_text(rail, first, pad):
    return f"rail_peak_v = {rail}\nrail_first_peak_v = {first}\npad_peak_v = {pad}\n"


# ---------------------------------------------------------------------------
# Percent errors
# ---------------------------------------------------------------------------

def test_error_is_a_magnitude_of_the_transistor_figure():
    assert check.error_pct(4.4, 4.0) == pytest.approx(10.0)
    assert check.error_pct(3.6, 4.0) == pytest.approx(10.0)
    assert check.error_pct(4.0, 4.4) == pytest.approx(100 * 0.4 / 4.4)


def test_error_of_a_figure_that_is_not_positive_fails():
    with pytest.raises(MeasureError):
        check.error_pct(4.0, 0.0)
    with pytest.raises(MeasureError):
        check.error_pct(4.0, float("nan"))


def test_compare_takes_each_figure_from_its_own_run():
    model = run_of(zap_text(4.2, 2.4, 5.5))
    transistors = run_of(zap_text(4.5, 2.2, 5.0))
    errors, figures = check.compare(model, transistors)
    assert errors["rail_peak_error_pct"] == pytest.approx(100 * 0.3 / 4.5)
    assert errors["first_peak_error_pct"] == pytest.approx(100 * 0.2 / 2.2)
    assert errors["pad_peak_error_pct"] == pytest.approx(10.0)
    assert figures["model_rail_peak_v"] == pytest.approx(4.2)
    assert figures["transistor_rail_peak_v"] == pytest.approx(4.5)


def test_compare_with_a_missing_figure_fails():
    model = run_of("rail_peak_v = 4.2\npad_peak_v = 5.5\n")
    with pytest.raises(MeasureError):
        check.compare(model, run_of(zap_text(4.5, 2.2, 5.0)))


def test_compare_with_a_garbled_figure_fails():
    model = run_of(zap_text(4.2, "2.4V", 5.5))
    with pytest.raises(MeasureError):
        check.compare(model, run_of(zap_text(4.5, 2.2, 5.0)))


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

def test_missing_environment_exits_non_zero(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert check.main() == 1
    assert not (tmp_path / "model_params.inc").exists()
