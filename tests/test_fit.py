# ---------------------------------------------------------------------------
# test_fit.py    tests of the model parameter fits
# ---------------------------------------------------------------------------
import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

VT = fit.thermal_voltage(27.0)


def diode_record(saturation=1e-15, ideality=1.05, knee=0.3, series=1.5):
    current = numpy.concatenate((numpy.geomspace(1e-10, 9e-3, 300), numpy.arange(0.01, 2.7, 0.01)))
    voltage = fit.diode_voltage(current, saturation, ideality, VT, knee, series)
    return voltage, current


# ---------------------------------------------------------------------------
# Junction
# ---------------------------------------------------------------------------

def test_thermal_voltage_at_room():
    assert fit.thermal_voltage(27.0) == pytest.approx(25.85e-3, rel=1e-3)


def test_exponential_of_exact_diode():
    voltage, current = diode_record()
    saturation, ideality = fit.fit_exponential(voltage, current, VT)
    assert saturation == pytest.approx(1e-15, rel=0.01)
    assert ideality == pytest.approx(1.05, rel=1e-3)


def test_knee_and_series_of_exact_diode():
    voltage, current = diode_record()
    knee, series = fit.fit_knee(voltage, current, 1e-15, 1.05, VT)
    assert knee == pytest.approx(0.3, rel=0.03)
    assert series == pytest.approx(1.5, rel=0.01)


def test_linear_continuation_is_tangent():
    voltage, current = diode_record(series=0.0)
    above = current > 0.3
    slope = numpy.polyfit(current[above], voltage[above], 1)[0]
    assert slope == pytest.approx(1.05 * VT / (0.3 + 1e-15), rel=1e-6)


def test_exponential_needs_points_in_window():
    voltage = numpy.linspace(0.0, 0.2, 20)
    current = 1e-15 * numpy.exp(voltage / VT)
    with pytest.raises(MeasureError):
        fit.fit_exponential(voltage, current, VT)


def test_knee_needs_full_current():
    voltage, current = diode_record()
    short = current < 1.0
    with pytest.raises(MeasureError):
        fit.fit_knee(voltage[short], current[short], 1e-15, 1.05, VT)


def test_curve_with_nan_fails():
    voltage, current = diode_record()
    voltage[50] = math.nan
    with pytest.raises(MeasureError):
        fit.fit_exponential(voltage, current, VT)


# ---------------------------------------------------------------------------
# Clamp
# ---------------------------------------------------------------------------

def test_square_law_of_exact_clamp():
    voltage = numpy.linspace(0.0, 2.0, 201)
    overdrive = numpy.maximum(voltage - 0.6, 0.0)
    current = 3.0 / 2 * overdrive ** 2 * (1 + 0.05 * voltage)
    k, vth = fit.fit_square_law(voltage, current, 0.05)
    assert k == pytest.approx(3.0, rel=1e-6)
    assert vth == pytest.approx(0.6, abs=1e-6)


def test_lambda_of_saturated_output():
    drain = numpy.linspace(0.0, 4.5, 226)
    current = 1.2 * (1 + 0.07 * drain)
    assert fit.fit_lambda(drain, current, 1.8, 3.0) == pytest.approx(0.07, rel=1e-6)


def test_falling_clamp_current_fails():
    voltage = numpy.linspace(0.7, 2.0, 50)
    with pytest.raises(MeasureError):
        fit.fit_square_law(voltage, 3.0 - voltage, 0.0)


# ---------------------------------------------------------------------------
# Trigger and hold
# ---------------------------------------------------------------------------

def test_rc_follows_moving_rail():
    time = numpy.linspace(0.0, 400e-9, 40001)
    rail = 2.5 + 0.5 * (time > 200e-9) * (time - 200e-9) / 200e-9
    detector = numpy.zeros_like(time)
    step = time[1] - time[0]
    for index in range(1, len(time)):
        detector[index] = detector[index - 1] + step * (rail[index - 1] - detector[index - 1]) / 95e-9
    assert fit.fit_rc(time, rail, detector, 5e-9, 380e-9) == pytest.approx(95e-9, rel=0.01)


def test_crossing_interpolates():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    signal = numpy.array([0.0, 0.0, 1.0, 1.0])
    assert fit.first_crossing(time, signal, 0.25) == pytest.approx(1.25)
    with pytest.raises(MeasureError):
        fit.first_crossing(time, signal, 2.0)


def test_hold_line_of_two_points():
    vhold, conductance = fit.hold_line(1e-3, 4.21, 10e-3, 4.30)
    assert conductance == pytest.approx(0.1)
    assert vhold == pytest.approx(4.20)


def test_hold_line_keeps_a_drooping_sign():
    vhold, conductance = fit.hold_line(1e-3, 4.21, 10e-3, 4.16)
    assert conductance == pytest.approx(-0.18)
    assert vhold > 4.21


def test_hold_line_refuses_a_flat_rail():
    with pytest.raises(MeasureError):
        fit.hold_line(1e-3, 4.2, 10e-3, 4.2)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        fit.read_wrdata(os.path.join(CASES, "garbled_iv.txt"), 1)


def test_missing_record_fails():
    with pytest.raises(MeasureError):
        fit.read_wrdata(os.path.join(CASES, "no_such_record.txt"), 1)


def test_missing_printed_figure_fails():
    with pytest.raises(MeasureError):
        fit.printed("rail_low = 4.2\n", "rail_high")
    with pytest.raises(MeasureError):
        fit.printed("rail_high = nan\n", "rail_high")


def test_missing_environment_exits_non_zero(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fit.main() == 1
    assert not (tmp_path / "model_params.inc").exists()


def test_cells_missing_from_netlist_come_from_schematics(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nicrail_steer PAD VDD VSS\n.ends nicrail_steer\n")
    text = fit.missing_cells(str(netlist))
    assert ".subckt nicrail_clamp" in text
    assert ".subckt nicrail_steer" not in text
