# ---------------------------------------------------------------------------
# test_tlp.py    tests of the model TLP sweep's measurement code
# ---------------------------------------------------------------------------
import os
import shutil
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import tlp  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def record(corners, stop=150e-9, step=0.5e-9):
    time = numpy.arange(0.0, stop + step / 2, step)
    times, values = zip(*corners)
    return time, numpy.interp(time, times, values)


# ---------------------------------------------------------------------------
# Pulse and window
# ---------------------------------------------------------------------------

def test_pulse_is_100_ns_between_its_50_percent_points():
    corners = tlp.pulse_corners()
    assert [time for time, _ in corners] == pytest.approx([0, 10e-9, 12e-9, 110e-9, 112e-9],
                                                          abs=1e-15)
    assert [share for _, share in corners] == [0.0, 0.0, 1.0, 1.0, 0.0]
    assert tlp.pulse_start() == pytest.approx(11e-9, abs=1e-15)


def test_window_is_70_to_90_percent_of_the_pulse():
    assert tlp.averaging_window() == pytest.approx((81e-9, 101e-9), abs=1e-15)
    assert tlp.averaging_window(start=0.0, width=1.0) == pytest.approx((0.7, 0.9))
    with pytest.raises(MeasureError):
        tlp.averaging_window(window=(0.9, 0.7))


# ---------------------------------------------------------------------------
# Averaging
# ---------------------------------------------------------------------------

def test_average_of_a_step_inside_the_window():
    # 1 V up to 70% of the pulse, 2 V from 70 to 90%, 5 V after: only the
    # middle counts, whichever edge a wrong window would take in.
    time, signal = record([(0, 1.0), (81e-9 - 1e-12, 1.0), (81e-9, 2.0), (101e-9, 2.0),
                           (101e-9 + 1e-12, 5.0), (150e-9, 5.0)], step=0.1e-9)
    assert tlp.window_average(time, signal, 81e-9, 101e-9) == pytest.approx(2.0, abs=1e-3)


def test_average_of_a_ramp_is_its_midpoint():
    time, signal = record([(0, 0.0), (150e-9, 15.0)])
    assert tlp.window_average(time, signal, 81e-9, 101e-9) == pytest.approx(9.1, abs=1e-9)


def test_average_weighs_uneven_steps_by_their_length():
    # 40 samples at 1 V in the first half of the window, 2 at 3 V in the
    # second: a plain mean of the samples would read near 1.1 V.
    first = numpy.linspace(80e-9, 91e-9, 41)
    time = numpy.concatenate(([0.0], first, [91e-9 + 1e-15, 96e-9, 102e-9]))
    signal = numpy.concatenate(([1.0], numpy.ones(first.size), [3.0, 3.0, 3.0]))
    assert tlp.window_average(time, signal, 81e-9, 101e-9) == pytest.approx(2.0, abs=1e-3)


def test_window_ends_are_interpolated():
    # samples every 4 ns miss both ends of the window
    time = numpy.arange(0.0, 150e-9, 4e-9)
    signal = time * 1e8
    assert tlp.window_average(time, signal, 81e-9, 101e-9) == pytest.approx(9.1, abs=1e-9)


@pytest.mark.parametrize("time, signal", [
    (numpy.linspace(0, 90e-9, 200), numpy.ones(200)),           # ends inside the window
    (numpy.linspace(85e-9, 150e-9, 200), numpy.ones(200)),      # starts inside it
    (numpy.array([0, 80e-9, 90e-9, 102e-9]), numpy.ones(4)),    # too few samples in it
    (numpy.linspace(0, 150e-9, 200)[::-1], numpy.ones(200)),    # time falls
    (numpy.linspace(0, 150e-9, 200), numpy.ones(199)),          # unequal records
])
def test_average_rejects_a_bad_record(time, signal):
    with pytest.raises(MeasureError):
        tlp.window_average(time, signal, 81e-9, 101e-9)


def test_average_rejects_a_sample_that_is_not_finite():
    time, signal = record([(0, 1.0), (150e-9, 1.0)])
    signal[180] = numpy.nan
    with pytest.raises(MeasureError):
        tlp.window_average(time, signal, 81e-9, 101e-9)


# ---------------------------------------------------------------------------
# One pulse
# ---------------------------------------------------------------------------

def pulse(level, overshoot, settle, slope=0.0):
    """A pulse with an overshoot after its rise and a slope over the top."""
    return [(0, 0.0), (10e-9, 0.0), (12e-9, overshoot * level), (30e-9, settle * level),
            (110e-9, (settle + slope) * level), (112e-9, 0.0), (150e-9, 0.0)]


def test_point_of_a_positive_pulse():
    # the voltage slopes from 4.0 V at 30 ns to 5.0 V at 110 ns: 4.6375 V over 81 to 101 ns
    time, voltage = record(pulse(1.0, 9.0, 4.0, 1.0))
    _, current = record(pulse(1.0, 3.0, 1.5))
    volts, amps = tlp.tlp_point(time, voltage, current, 1)
    assert volts == pytest.approx(4.0 + (91e-9 - 30e-9) / 80e-9, abs=1e-9)
    assert amps == pytest.approx(1.5, abs=1e-9)


def test_point_of_a_negative_pulse_keeps_its_sign():
    time, voltage = record(pulse(-1.0, 9.0, 4.0))
    _, current = record(pulse(-1.0, 3.0, 1.5))
    assert tlp.tlp_point(time, voltage, current, -1) == pytest.approx((-4.0, -1.5), abs=1e-9)


def test_point_against_its_polarity_fails():
    time, voltage = record(pulse(1.0, 9.0, 4.0))
    _, current = record(pulse(1.0, 3.0, 1.5))
    with pytest.raises(MeasureError):
        tlp.tlp_point(time, voltage, current, -1)
    with pytest.raises(MeasureError):
        tlp.tlp_point(time, voltage, -current, 1)
    with pytest.raises(MeasureError):
        tlp.tlp_point(time, voltage, current, 0)


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def test_curve_is_ordered_by_level():
    levels, volts, amps = tlp.assemble_iv([(2.0, 6.0, 1.8), (0.5, 3.0, 0.44), (1.0, 4.0, 0.92)], 1)
    assert list(levels) == [0.5, 1.0, 2.0]
    assert list(volts) == [3.0, 4.0, 6.0]
    assert list(amps) == [0.44, 0.92, 1.8]


def test_negative_curve_keeps_its_signs():
    levels, volts, amps = tlp.assemble_iv([(1.0, -2.0, -0.96), (0.5, -1.5, -0.47)], -1)
    assert list(levels) == [0.5, 1.0]
    assert list(volts) == [-1.5, -2.0]
    assert list(amps) == [-0.47, -0.96]


@pytest.mark.parametrize("points, polarity", [
    ([(1.0, 4.0, 0.9), (1.0, 4.1, 0.9)], 1),      # repeated level
    ([(1.0, 4.0, 0.9), (2.0, -6.0, 1.8)], 1),     # a voltage against the curve
    ([(1.0, -4.0, -0.9), (2.0, -6.0, 1.8)], -1),  # a current against the curve
    ([(-1.0, -4.0, -0.9)], -1),                   # a signed level
    ([], 1),
    ([(1.0, 4.0, 0.9)], 2),
])
def test_bad_curve_fails(points, polarity):
    with pytest.raises(MeasureError):
        tlp.assemble_iv(points, polarity)


def test_voltage_at_current_interpolates_magnitudes():
    assert tlp.voltage_at_current([2.0, 4.0, 8.0], [0.5, 1.0, 2.0], 1.5) == pytest.approx(6.0)
    assert tlp.voltage_at_current([-2.0, -4.0], [-0.5, -1.0], -0.75) == pytest.approx(3.0)
    assert tlp.voltage_at_current([2.0, 4.0], [0.5, 1.0], 1.5) is None
    assert tlp.voltage_at_current([2.0, 4.0], [0.5, 1.0], 0.25) is None
    assert tlp.voltage_at_current([2.0, 4.0], [1.0, 0.5], 0.75) is None


def result(curve, level, status="ok", volts=None, amps=None):
    return {"curve": curve, "level": level, "status": status, "volts": volts, "amps": amps,
            "reason": "" if status == "ok" else "ngspice exited with 1"}


def test_curves_leave_out_failed_points_and_name_an_empty_curve():
    results = [result("pad0_vss_pos", 1.0, volts=4.0, amps=0.92),
               result("pad0_vss_pos", 0.5, status="failed"),
               result("pad0_vss_pos", 2.0, volts=6.0, amps=1.88),
               result("vdd_vss_neg", 1.0, status="failed")]
    curves = tlp.curves_of(results)
    levels, volts, amps = curves["pad0_vss_pos"]
    assert list(levels) == [1.0, 2.0]
    assert isinstance(curves["vdd_vss_neg"], str)


def test_comparison_is_model_less_extracted():
    results = [result("pad0_vss_pos", 1.0, volts=4.4, amps=0.91),
               result("pad0_vss_pos", 2.0, volts=6.0, amps=1.88)]
    curves = tlp.curves_of(results)
    extracted = [{"level": 1.0, "volts": 4.0, "amps": 0.92, "status": "ok"},
                 {"level": 2.0, "volts": None, "amps": None, "status": "failed"}]
    first, second = tlp.comparison(extracted, results, curves)
    assert first["dv"] == pytest.approx(0.4)
    assert first["dv_pct"] == pytest.approx(10.0)
    assert first["da_pct"] == pytest.approx(100 * (0.91 - 0.92) / 0.92)
    # the model's curve at 0.92 A, between its 0.91 A and 1.88 A points
    expected = 4.4 + (0.92 - 0.91) / (1.88 - 0.91) * 1.6
    assert first["model_v_at_ext_a"] == pytest.approx(expected)
    assert first["dv_at_ext_a"] == pytest.approx(expected - 4.0)
    assert second["dv"] is None and second["model_v"] == pytest.approx(6.0)


# ---------------------------------------------------------------------------
# Waveform files and ngspice logs
# ---------------------------------------------------------------------------

RUN = {"polarity": 1}


def model_folder(tmp_path, wave="tlp_wave.txt"):
    shutil.copy(os.path.join(CASES, wave), tmp_path / "wave.txt")
    return str(tmp_path)


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_model_run_of_known_averages(tmp_path):
    # tests/cases/tlp_wave.txt: 0 to 150 ns in 2.5 ns steps, a 9 V overshoot at
    # 12.5 ns, then the voltage from 4.4 V at 40 ns to 5.2 V at 120 ns and the
    # current from 1.70 A to 1.30 A: 4.91 V and 1.445 A over 81 to 101 ns.
    volts, amps = tlp.measure_run(model_folder(tmp_path), case_text("tlp_model_run.log"), RUN)
    assert volts == pytest.approx(4.91, abs=1e-6)
    assert amps == pytest.approx(1.445, abs=1e-6)


def test_model_run_that_disagrees_with_meas_fails(tmp_path):
    with pytest.raises(MeasureError):
        tlp.measure_run(model_folder(tmp_path), case_text("tlp_model_disagree.log"), RUN)


def test_model_run_without_printed_values_fails(tmp_path):
    with pytest.raises(MeasureError):
        tlp.measure_run(model_folder(tmp_path), "No. of Data Rows : 61\n", RUN)


def test_model_run_with_a_garbled_or_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        tlp.measure_run(model_folder(tmp_path, "garbled_wrdata.txt"),
                        case_text("tlp_model_run.log"), RUN)
    with pytest.raises(MeasureError):
        tlp.measure_run(str(tmp_path / "none"), case_text("tlp_model_run.log"), RUN)


def extracted_folder(tmp_path, log, runs=("tt_itlp_3.0",)):
    for run in runs:
        folder = tmp_path / "spec" / "tlp" / run
        folder.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, log), folder / "run.log")
    return str(tmp_path)


def test_extracted_run_log_is_read(tmp_path):
    # a signoff sim run.log: meas prints window_v and window_a, echo the figures
    assert tlp.read_extracted(extracted_folder(tmp_path, "tlp_ext_run.log")) == \
        pytest.approx((9.85795, 2.80279))


@pytest.mark.parametrize("log", ["tlp_ext_garbled.log", "tlp_ext_aborted.log"])
def test_extracted_run_log_garbled_or_aborted_fails(tmp_path, log):
    with pytest.raises(MeasureError):
        tlp.read_extracted(extracted_folder(tmp_path, log))


def test_extracted_run_needs_exactly_one_log(tmp_path):
    with pytest.raises(MeasureError):
        tlp.read_extracted(str(tmp_path))
    with pytest.raises(MeasureError):
        tlp.read_extracted(extracted_folder(tmp_path, "tlp_ext_run.log",
                                            runs=("tt_itlp_1", "tt_itlp_2")))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_spice_numbers():
    assert tlp.spice_number("10n") == pytest.approx(10e-9)
    assert tlp.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert tlp.spice_number("1M") == pytest.approx(1e-3)
    assert tlp.spice_number("150") == 150.0
    assert tlp.spice_number("1e-9") == pytest.approx(1e-9)
    for text in ("n10", "1.2.3", "{vline}", "1x"):
        with pytest.raises(MeasureError):
            tlp.spice_number(text)


def bench_text():
    with open(os.path.join(ROOT, "benches", "tlp.sp")) as handle:
        return handle.read()


def test_bench_deck_runs_the_pulse_and_window_of_the_model():
    tlp.check_bench()
    times, at_level, window, stop = tlp.bench_pulse(bench_text())
    assert times == pytest.approx([0, 10e-9, 12e-9, 110e-9, 112e-9], abs=1e-15)
    assert window == pytest.approx((81e-9, 101e-9), abs=1e-15)
    assert stop == pytest.approx(150e-9)


@pytest.mark.parametrize("old, new", [
    ("12n {vline} 110n", "14n {vline} 110n"),   # slower rise
    ("110n {vline} 112n", "100n {vline} 112n"),  # shorter pulse
    ("from=81n to=101n", "from=61n to=81n"),      # window 50 to 70%
    ("tran 0.5n 150n", "tran 0.5n 120n"),
    ("vline={50*itlp}", "vline={25*itlp}"),
    ("Rline    LINE TLP 50", "Rline    LINE TLP 25"),
])
def test_bench_deck_that_drifts_from_the_model_fails(old, new):
    text = bench_text()
    assert old in text
    with pytest.raises(MeasureError):
        tlp.check_bench_text(text.replace(old, new))


def test_model_deck_pulse_polarity_and_window():
    run = {"driven": "PAD1", "grounded": "VDD", "polarity": -1, "level": 1.5, "name": "x"}
    deck = tlp.tlp_deck(run, "params.inc", "/some/nicrail.osdi")
    assert "pwl(0 0 1e-08 0 1.2e-08 -75 1.1e-07 -75 1.12e-07 0)" in deck
    assert "Rline    LINE TLP 50" in deck
    assert "Vmeter   TLP PAD1 0" in deck and "Rground  VDD 0 1m" in deck
    assert "let pin = v(pad1) - v(vdd)" in deck
    assert deck.count("from=8.1e-08 to=1.01e-07") == 2
    positive = tlp.tlp_deck(dict(run, polarity=1, level=0.1), "params.inc", "/x.osdi")
    assert "1.2e-08 5 1.1e-07 5 " in positive


def test_twelve_to_twenty_levels_per_curve_over_0_1_to_3_a():
    assert 15 <= len(tlp.LEVELS_A) <= 20
    assert min(tlp.LEVELS_A) == 0.1 and max(tlp.LEVELS_A) == 3.0
    assert set(tlp.EXTRACTED_LEVELS) <= set(tlp.LEVELS_A) and len(tlp.EXTRACTED_LEVELS) == 5
    assert len(tlp.CURVES) == 10 and len(set(tlp.CURVES)) == 10
