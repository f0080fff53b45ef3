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


def hold_record(i0=6e-6, ve=0.05, source=18e-6, sink=45e-6, centre=4.16):
    rail = numpy.linspace(4.6, 3.95, 651)
    output = fit.hold_output(rail - centre, i0, ve, source, sink)
    return rail, output, numpy.full_like(rail, 4.0)


def test_hold_output_is_zero_at_the_level():
    assert fit.hold_output(0.0, 6e-6, 0.05, 18e-6, 45e-6) == pytest.approx(0.0, abs=1e-15)
    assert fit.hold_output(1.0, 6e-6, 0.05, 18e-6, 45e-6) == pytest.approx(18e-6, rel=1e-6)
    assert fit.hold_output(-1.0, 6e-6, 0.05, 18e-6, 45e-6) == pytest.approx(-45e-6, rel=1e-6)


def test_hold_output_is_exponential_near_the_level():
    small = fit.hold_output(numpy.array([0.01, 0.02]), 1e-9, 0.05, 1e-3, 1e-3)
    assert small == pytest.approx(2e-9 * numpy.sinh(numpy.array([0.2, 0.4])), rel=1e-4)


def test_expansive_law_of_known_output():
    rail, output, flag = hold_record()
    i0, ve, source, sink = fit.fit_expansive(rail, output, flag, 2.0)
    assert i0 == pytest.approx(6e-6, rel=0.02)
    assert ve == pytest.approx(0.05, rel=0.02)
    assert source == pytest.approx(18e-6, rel=0.02)
    assert sink == pytest.approx(45e-6, rel=0.02)


def test_expansive_law_of_wrong_sign_fails():
    rail, output, flag = hold_record()
    with pytest.raises(MeasureError):
        fit.fit_expansive(rail, -output, flag, 2.0)


def test_expansive_law_of_a_line_fails():
    rail, _, flag = hold_record()
    output = 150e-6 * (rail - 4.16) + 20e-6 * numpy.sin(40 * rail)
    with pytest.raises(MeasureError):
        fit.fit_expansive(rail, output, flag, 2.0)


def test_expansive_law_ignores_points_with_the_flag_down():
    rail, output, flag = hold_record()
    flag[rail < 4.0] = 0.0
    output[rail < 4.0] = -300e-6
    _, _, _, sink = fit.fit_expansive(rail, output, flag, 2.0)
    assert sink == pytest.approx(45e-6, rel=0.05)


def test_expansive_law_with_the_flag_down_fails():
    rail, output, flag = hold_record()
    with pytest.raises(MeasureError):
        fit.fit_expansive(rail, output, numpy.zeros_like(rail), 2.0)


def test_flag_falling_level():
    time = numpy.linspace(0.0, 30e-6, 3001)
    rail = 4.6 - 1.3 * time / 30e-6
    flag = numpy.where(rail > 3.95, rail, 0.0)
    assert fit.falling_level(time, rail, flag, 1e-6) == pytest.approx(3.95, abs=2e-3)
    with pytest.raises(MeasureError):
        fit.falling_level(time, rail, rail, 1e-6)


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


# ---------------------------------------------------------------------------
# Testbench decks
# ---------------------------------------------------------------------------

def test_leaf_includes_are_dropped(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include circuits/nicrail_hold.sp\n.include circuits/nicrail.sp\n"
                    ".include benches/supply.inc\nX1 A 0 A 0 G nicrail_hold\n.end\n")
    body = fit.bench_body(str(deck), {"nicrail_hold"})
    assert "nicrail_hold.sp" not in body
    assert ".include circuits/nicrail.sp" in body
    assert ".include benches/supply.inc" in body
    assert "* title" not in body


def test_leaf_cell_missing_from_netlist_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include circuits/nicrail_clamp.sp\n.end\n")
    with pytest.raises(MeasureError):
        fit.bench_body(str(deck), {"nicrail_hold"})


def test_missing_bench_fails(tmp_path):
    with pytest.raises(MeasureError):
        fit.bench_body(str(tmp_path / "no_such_bench.sp"), set())


def test_netlist_cells_by_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nicrail_steer PAD VDD VSS\n.ends\n.SUBCKT NICRAIL_HOLD A B\n.ends\n")
    assert fit.netlist_cells(str(netlist)) == {"nicrail_steer", "nicrail_hold"}


def test_temperature_tags():
    assert fit.temperature_tag(-40.0) == "m40"
    assert fit.temperature_tag(27.0) == "27"
    assert fit.temperature_tag(125.0) == "125"
    with pytest.raises(MeasureError):
        fit.temperature_tag(85.0)


def test_driver_square_law_on_a_rising_rail():
    time = numpy.linspace(0.0, 12e-9, 12001)
    rail = 0.5e9 * time
    total, coupling = 40e-12, 20e-12
    gate = numpy.zeros_like(time)
    step = time[1] - time[0]
    for index in range(1, len(time)):
        current = 8e-3 * max(rail[index - 1] - 0.9, 0.0) ** 2
        gate[index] = gate[index - 1] + step * (current + coupling * 0.5e9) / total
    kdrv, vtdrv = fit.fit_driver(time, rail, gate, total, coupling)
    assert kdrv == pytest.approx(8e-3, rel=0.03)
    assert vtdrv == pytest.approx(0.9, abs=0.03)


def test_driver_of_a_gate_that_never_climbs_fails():
    time = numpy.linspace(0.0, 12e-9, 1201)
    with pytest.raises(MeasureError):
        fit.fit_driver(time, 0.5e9 * time, numpy.full_like(time, 0.05), 40e-12, 20e-12)
