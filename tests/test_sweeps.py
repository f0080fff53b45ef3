# ---------------------------------------------------------------------------
# test_sweeps.py    tests of the model zap sweeps' measurement code
# ---------------------------------------------------------------------------
import os
import shutil
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import modelrun  # noqa: E402
import sweeps  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def record(corners, stop=2e-6, step=10e-9):
    """Time and a piecewise-linear signal from (time, value) corners."""
    time = numpy.arange(0.0, stop + step / 2, step)
    times, values = zip(*corners)
    return time, numpy.interp(time, times, values)


def zap_waves(pad0, pad1, vdd, vss, current):
    time, first = record(pad0)
    return time, [first] + [record(corners)[1] for corners in (pad1, vdd, vss, current)]


QUIET = [(0, 0.0), (2e-6, 0.0)]


# ---------------------------------------------------------------------------
# Peak picking
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("signal", [[0.0, 3.0, -5.0, 1.0], [0.0, -5.0, 3.0, 1.0]])
def test_peak_toward_takes_the_zap_direction(signal):
    # The larger excursion is negative, in both orders: a positive zap still
    # takes the positive one, a negative zap the negative one.
    assert sweeps.peak_toward(signal, 1) == 3.0
    assert sweeps.peak_toward(signal, -1) == -5.0


@pytest.mark.parametrize("signal, expected", [([0.0, 2.0, -3.0, 1.0], -3.0),
                                              ([0.0, -3.0, 2.0, 1.0], -3.0),
                                              ([0.0, 3.0, -2.0, 1.0], 3.0),
                                              ([0.0, -2.0, 3.0, 1.0], 3.0)])
def test_largest_magnitude_keeps_its_sign(signal, expected):
    assert sweeps.largest_magnitude(signal) == expected


def test_peak_picking_rejects_bad_input():
    with pytest.raises(MeasureError):
        sweeps.peak_toward([1.0, 2.0], 0)
    with pytest.raises(MeasureError):
        sweeps.peak_toward([], 1)
    with pytest.raises(MeasureError):
        sweeps.largest_magnitude([1.0, float("nan")])
    with pytest.raises(MeasureError):
        sweeps.largest_magnitude([1.0, float("inf")])


# ---------------------------------------------------------------------------
# Figures of one zap
# ---------------------------------------------------------------------------

def test_figures_of_a_positive_pad_zap_to_vss():
    # VSS lifts by 0.3 V under the pad peak, so the pin peak is 5.7 V, not 6.0 V;
    # the rail dips to -1.0 V before it reaches +4.5 V; PAD1 swings -0.7 and +0.4 V.
    time, waves = zap_waves(pad0=[(0, 0), (100e-9, 6.0), (300e-9, -0.5), (2e-6, 4.0)],
                            pad1=[(0, 0), (200e-9, -0.7), (1e-6, 0.4), (2e-6, 0.3)],
                            vdd=[(0, 0), (100e-9, 2.3), (300e-9, -1.0), (1e-6, 4.5), (2e-6, 4.2)],
                            vss=[(0, 0), (100e-9, 0.3), (150e-9, 0.0), (2e-6, 0.0)],
                            current=[(0, 0), (100e-9, 1.2), (300e-9, -0.3), (2e-6, 0.0)])
    figures = sweeps.zap_figures(time, waves, "PAD0", "VSS", 1)
    assert figures["pin_peak_v"] == pytest.approx(5.7, abs=1e-9)
    assert figures["rail_peak_v"] == pytest.approx(4.5, abs=1e-9)
    assert figures["pad0_peak_v"] == pytest.approx(5.7, abs=1e-9)
    assert figures["pad1_peak_v"] == pytest.approx(-0.7, abs=1e-9)
    assert figures["peak_a"] == pytest.approx(1.2, abs=1e-9)


def test_figures_of_a_negative_zap_to_vdd():
    # PAD0 against VDD, which is the grounded pin: the pin peak is the most
    # negative PAD0 - VDD, -2.0 - 0.5 = -2.5 V, not PAD0 alone and not +1.0 V.
    time, waves = zap_waves(pad0=[(0, 0), (50e-9, 1.0), (100e-9, -2.0), (2e-6, -0.2)],
                            pad1=QUIET,
                            vdd=[(0, 0), (50e-9, 0.0), (100e-9, 0.5), (2e-6, 0.0)],
                            vss=[(0, 0), (100e-9, 3.0), (2e-6, 1.0)],
                            current=[(0, 0), (50e-9, 0.2), (100e-9, -1.3), (2e-6, 0.0)])
    figures = sweeps.zap_figures(time, waves, "PAD0", "VDD", -1)
    assert figures["pin_peak_v"] == pytest.approx(-2.5, abs=1e-9)
    # rail = VDD - VSS, largest at 100 ns: 0.5 - 3.0
    assert figures["rail_peak_v"] == pytest.approx(-2.5, abs=1e-9)
    # PAD0 - VSS at 100 ns: -2.0 - 3.0
    assert figures["pad0_peak_v"] == pytest.approx(-5.0, abs=1e-9)
    assert figures["pad1_peak_v"] == pytest.approx(-3.0, abs=1e-9)
    assert figures["peak_a"] == pytest.approx(-1.3, abs=1e-9)


def test_zapped_and_grounded_pins_are_not_swapped():
    # VDD zapped against VSS: VDD peaks at 4 V while VSS dips to -1 V.
    time, waves = zap_waves(pad0=QUIET, pad1=QUIET,
                            vdd=[(0, 0), (100e-9, 4.0), (2e-6, 0.0)],
                            vss=[(0, 0), (100e-9, -1.0), (2e-6, 0.0)],
                            current=[(0, 0), (100e-9, 1.0), (2e-6, 0.0)])
    assert sweeps.zap_figures(time, waves, "VDD", "VSS", 1)["pin_peak_v"] == pytest.approx(5.0)
    # the other way round the zap must be negative, and so is the peak
    flipped = sweeps.zap_figures(time, waves[:4] + [-waves[4]], "VSS", "VDD", -1)
    assert flipped["pin_peak_v"] == pytest.approx(-5.0)


def test_current_against_the_zap_fails():
    time, waves = zap_waves(pad0=[(0, 0), (100e-9, 5.0), (2e-6, 0.0)], pad1=QUIET, vdd=QUIET,
                            vss=QUIET, current=[(0, 0), (100e-9, 1.2), (2e-6, 0.0)])
    assert sweeps.zap_figures(time, waves, "PAD0", "VSS", 1)["peak_a"] == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        sweeps.zap_figures(time, waves, "PAD0", "VSS", -1)


def test_record_that_stops_early_fails():
    time, waves = zap_waves(pad0=[(0, 0), (100e-9, 5.0), (2e-6, 0.0)], pad1=QUIET, vdd=QUIET,
                            vss=QUIET, current=[(0, 0), (100e-9, 1.2), (2e-6, 0.0)])
    keep = time <= 1e-6
    with pytest.raises(MeasureError):
        sweeps.zap_figures(time[keep], [wave[keep] for wave in waves], "PAD0", "VSS", 1)


def test_bad_records_fail():
    time, waves = zap_waves(pad0=[(0, 0), (100e-9, 5.0), (2e-6, 0.0)], pad1=QUIET, vdd=QUIET,
                            vss=QUIET, current=[(0, 0), (100e-9, 1.2), (2e-6, 0.0)])
    with pytest.raises(MeasureError):
        sweeps.zap_figures(time, waves[:4], "PAD0", "VSS", 1)
    with pytest.raises(MeasureError):
        sweeps.zap_figures(time, [waves[0][:-1]] + waves[1:], "PAD0", "VSS", 1)
    with pytest.raises(MeasureError):
        sweeps.zap_figures(time, waves, "PAD0", "PAD0", 1)
    with pytest.raises(MeasureError):
        sweeps.zap_figures(time[::-1], waves, "PAD0", "VSS", 1)


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

RUN = {"zapped": "PAD0", "grounded": "VSS", "polarity": 1, "kv": 2.0}


def case_folder(tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path / "wave.txt")
    return str(tmp_path)


def test_wave_file_of_known_peaks(tmp_path):
    # tests/cases/sweeps_wave.txt: 0 to 2 us in 50 ns steps, PAD0 6.0 V and VSS
    # 0.3 V at 100 ns, the rail -1.0 V at 300 ns and 4.5 V at 1 us, PAD1 -0.7 V
    # at 200 ns, the current 1.2 A at 100 ns and -0.3 A at 300 ns.
    figures = sweeps.measure_run(case_folder(tmp_path, "sweeps_wave.txt"), RUN)
    assert figures == pytest.approx({"pin_peak_v": 5.7, "rail_peak_v": 4.5, "pad0_peak_v": 5.7,
                                     "pad1_peak_v": -0.7, "peak_a": 1.2}, abs=1e-6)


@pytest.mark.parametrize("name", ["sweeps_wave_short.txt", "sweeps_wave_garbled.txt",
                                  "sweeps_wave_cut_row.txt"])
def test_garbled_or_short_wave_file_fails(tmp_path, name):
    with pytest.raises(MeasureError):
        sweeps.measure_run(case_folder(tmp_path, name), RUN)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        sweeps.measure_run(str(tmp_path), RUN)


# ---------------------------------------------------------------------------
# ngspice logs
# ---------------------------------------------------------------------------

def test_log_errors_void_a_run():
    assert modelrun.log_failure("Warning: singular matrix\nNo. of Data Rows : 10\n") is None
    assert modelrun.log_failure("x\nError: unknown subckt: xfix\n") == "Error: unknown subckt: xfix"
    assert "Timestep too small" in modelrun.log_failure(
        "doAnalyses: TRAN:  Timestep too small; time = 1e-8\n")
    assert modelrun.log_failure("tran simulation(s) aborted\n") is not None


def test_printed_values_take_echo_lines_only():
    text = ("tlp_v               =  4.910000e+00 from=  8.1e-08 to=  1.01e-07\n"
            "tlp_v = 4.91\nother = 2\n")
    assert modelrun.printed_values(text, ["tlp_v"]) == {"tlp_v": 4.91}


@pytest.mark.parametrize("text", ["tlp_v = 1\ntlp_v = 2\n", "tlp_v = 1.2.3\n", "tlp_v = nan\n",
                                  "tlp_v = \n", "tlp_a = 1\n"])
def test_printed_values_fail_on_a_missing_repeated_or_garbled_line(text):
    with pytest.raises(MeasureError):
        modelrun.printed_values(text, ["tlp_v"])


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def test_defaults_set_every_model_parameter():
    modelrun.check_param_file(os.path.join(ROOT, "model", "defaults.inc"))


def test_continuation_lines_and_expressions_count():
    modelrun.check_param_file(os.path.join(CASES, "params_continued.inc"))


def test_parameter_file_missing_a_name_fails():
    with pytest.raises(MeasureError) as error:
        modelrun.check_param_file(os.path.join(CASES, "params_missing.inc"))
    assert "clamp_cgd" in str(error.value) and "hold_tflag" in str(error.value)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelrun.check_param_file(str(tmp_path / "model_params.inc"))


# ---------------------------------------------------------------------------
# Decks and records
# ---------------------------------------------------------------------------

def test_sixty_runs_over_six_pairs():
    runs = sweeps.all_runs()
    assert len(runs) == 60 and len({run["name"] for run in runs}) == 60
    pairs = {(run["zapped"], run["grounded"]) for run in runs}
    assert len(pairs) == 6 and len({frozenset(pair) for pair in pairs}) == 6
    assert {run["kv"] for run in runs} == {0.5, 1.0, 2.0, 3.0, 4.0}
    assert sum(run["polarity"] for run in runs) == 0


def test_negative_deck_charges_the_zapper_negative():
    run = dict(name="x", zapped="PAD1", grounded="VDD", polarity=-1, kv=3.0)
    deck = sweeps.zap_deck(run, "params.inc", "/some/nicrail.osdi")
    assert "hbm_js001 vzap=-3000\n" in deck
    assert "Vmeter   ZAP PAD1 0" in deck
    assert "Rground  VDD 0 1m" in deck
    assert "PAD0 0 1g" in deck and "VSS 0 1g" in deck
    assert "PAD1 0 1g" not in deck and "VDD 0 1g" not in deck
    assert f".include {os.path.abspath('params.inc')}" in deck
    assert "pre_osdi /some/nicrail.osdi" in deck
    positive = sweeps.zap_deck(dict(run, polarity=1, kv=0.5), "params.inc", "/x.osdi")
    assert "hbm_js001 vzap=500\n" in positive


def made():
    return {"params": "model/other.inc", "params_sha": "0123456789ab",
            "sources": [("model/nicrail.va", "aaaa"), ("model/nicrail_model.sp", "bbbb")],
            "revision": "revision 1234567", "out": "build/model/sweeps",
            "command": "python3 model/sweeps.py model/other.inc"}


def test_doc_and_csv_keep_a_failed_run(tmp_path):
    results = []
    for run in sweeps.all_runs():
        result = dict(run, status="ok", reason="", pin_peak_v=5.0 * run["polarity"],
                      rail_peak_v=4.4, pad0_peak_v=1.0, pad1_peak_v=-0.5,
                      peak_a=1.3 * run["polarity"])
        if run["name"] == "pad1_vdd_neg_3kv":
            result.update(status="failed", reason="ngspice: timestep too small",
                          **{name: None for name in sweeps.FIGURES})
        results.append(result)
    doc = tmp_path / "sweeps.rst"
    sweeps.write_doc(str(doc), results, made())
    text = doc.read_text()
    assert "pad1_vdd_neg_3kv: ngspice: timestep too small" in text
    assert "59 of the 60 runs were measured and 1 failed" in text
    assert "``model/other.inc``" in text and "make sweeps MODEL_PARAMS=model/other.inc" in text
    assert "-3 kV    failed" in text
    assert "+5.00 V at +2 kV" in text and "-5.00 V at -4 kV" in text
    sweeps.write_csv(str(tmp_path / "results.csv"), results, "model/other.inc")
    rows = (tmp_path / "results.csv").read_text().strip().splitlines()
    assert len(rows) == 61
    assert any(row.startswith("pad1_vdd_neg_3kv,") and ",failed," in row for row in rows)
