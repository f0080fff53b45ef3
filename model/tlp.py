# ---------------------------------------------------------------------------
# tlp.py    100 ns TLP I-V on the behavioural model, five points extracted
# ---------------------------------------------------------------------------
"""Transmission-line-pulse I-V curves of the model and five extracted points.

    python model/tlp.py PARAMS [--osdi FILE] [--out DIR] [--doc FILE] [--png FILE]
                               [--jobs 1|2] [--config TOML] [--ext-out PREFIX]

Every curve runs one deck a pulse level on the behavioural model with the
parameter file PARAMS. Five levels of PAD0 to VSS, positive, also run on
the extracted leaf cells through benches/tlp.sp and `signoff sim`, into
PREFIX1 to PREFIX5. The curves go to curves.csv under --out, the
datasheet section to --doc and the plot to --png, all from this run. A
run that fails or cannot be measured is recorded as failed with its
reason, and the command then exits 1 after writing everything.
"""

import csv
import glob
import os
import re
import shutil
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelrun  # noqa: E402
from modelrun import MeasureError, ROOT  # noqa: E402

# ---------------------------------------------------------------------------
# Pulse
# ---------------------------------------------------------------------------
# A 50 ohm line charged to 50 itlp volts, as a PWL source through 50 ohm,
# so the level itlp is the current into a short. Linear edges of RISE and
# FALL, WIDTH between the 50% points.

LINE_OHM = 50.0
DELAY    = 10e-9
RISE     = 2e-9
FALL     = 2e-9
WIDTH    = 100e-9
WINDOW   = (0.70, 0.90)
STOP     = 150e-9
STEP     = 0.5e-9

LEVELS_A = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0)

# driven pin, grounded pin, polarity
CURVES = [("PAD0", "VSS", 1), ("PAD0", "VSS", -1), ("PAD0", "VDD", 1), ("PAD0", "VDD", -1),
          ("PAD1", "VSS", 1), ("PAD1", "VSS", -1), ("PAD1", "VDD", 1), ("PAD1", "VDD", -1),
          ("VDD", "VSS", 1), ("VDD", "VSS", -1)]

EXTRACTED_CURVE  = ("PAD0", "VSS", 1)
EXTRACTED_LEVELS = (0.1, 0.5, 1.0, 2.0, 3.0)

BENCH_DECK = os.path.join(ROOT, "benches", "tlp.sp")

# ngspice's meas over the same window must agree with the average here
MEAS_AGREEMENT = 2e-3


def pulse_corners():
    """Times of the PWL corners, each with its share of the full level."""
    top = DELAY + RISE
    fall = DELAY + RISE / 2 + WIDTH - FALL / 2
    return [(0.0, 0.0), (DELAY, 0.0), (top, 1.0), (fall, 1.0), (fall + FALL, 0.0)]


def pulse_start():
    """Time of the pulse's 50% point on its rising edge."""
    return DELAY + RISE / 2


def averaging_window(start=None, width=WIDTH, window=WINDOW):
    """Start and end of the averaging window, 70 to 90% of the pulse."""
    start = pulse_start() if start is None else start
    low, high = window
    if not 0.0 <= low < high <= 1.0:
        raise MeasureError(f"not a window of the pulse: {low:g} to {high:g}")
    return start + low * width, start + high * width


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def window_average(time, signal, start, stop, min_samples=5):
    """Time-weighted mean of a signal from start to stop.

    Trapezoids over the simulator's own time points, the signal
    interpolated at both ends, so uneven steps weigh by their length.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal records of two samples or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise MeasureError("a sample is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not start < stop:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record {time[0]:g} to {time[-1]:g} s does not cover "
                           f"the window {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    if numpy.count_nonzero(inside) < min_samples:
        raise MeasureError(f"fewer than {min_samples} samples in the window")
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, signal)], signal[inside],
                                [numpy.interp(stop, time, signal)]))
    area = numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points))
    return float(area / (stop - start))


def tlp_point(time, voltage, current, polarity, window=None):
    """Voltage and current of one pulse, averaged over the window.

    Both must have the pulse's sign, as they do on a passive pin pair.
    """
    if polarity not in (1, -1):
        raise MeasureError(f"polarity must be 1 or -1, not {polarity}")
    start, stop = averaging_window() if window is None else window
    volts = window_average(time, voltage, start, stop)
    amps = window_average(time, current, start, stop)
    if volts * polarity <= 0 or amps * polarity <= 0:
        raise MeasureError(f"{volts:g} V and {amps:g} A against a "
                           f"{'positive' if polarity > 0 else 'negative'} pulse")
    return volts, amps


def assemble_iv(points, polarity):
    """One I-V curve from measured points, ordered by pulse level.

    points holds (level, volts, amps) with levels as magnitudes. Returns
    levels, volts and amps as arrays, signed as measured. A repeated level
    or a point against the polarity fails.
    """
    if polarity not in (1, -1):
        raise MeasureError(f"polarity must be 1 or -1, not {polarity}")
    if not points:
        raise MeasureError("a curve needs one point or more")
    points = sorted(points, key=lambda point: point[0])
    levels = numpy.array([point[0] for point in points], dtype=float)
    volts = numpy.array([point[1] for point in points], dtype=float)
    amps = numpy.array([point[2] for point in points], dtype=float)
    if numpy.any(levels <= 0):
        raise MeasureError("pulse levels are magnitudes and must be positive")
    if numpy.any(numpy.diff(levels) <= 0):
        raise MeasureError("a pulse level is repeated")
    if numpy.any(volts * polarity <= 0) or numpy.any(amps * polarity <= 0):
        raise MeasureError("a point lies against the curve's polarity")
    return levels, volts, amps


def voltage_at_current(volts, amps, current):
    """Voltage of a curve at a current, linear between its points.

    Works on magnitudes; None outside the curve's range of current, or
    where the current does not rise along the curve.
    """
    volts = numpy.abs(numpy.asarray(volts, dtype=float))
    amps = numpy.abs(numpy.asarray(amps, dtype=float))
    current = abs(current)
    if amps.size < 2 or numpy.any(numpy.diff(amps) <= 0):
        return None
    if current < amps[0] or current > amps[-1]:
        return None
    return float(numpy.interp(current, amps, volts))


# ---------------------------------------------------------------------------
# The bench deck of the extracted runs
# ---------------------------------------------------------------------------

SUFFIXES = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
            ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)]


def spice_number(text):
    """A SPICE number with its scale suffix, such as 10n or 2.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise MeasureError(f"not a number: {text}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return value
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    raise MeasureError(f"not a number: {text}")


def bench_pulse(text):
    """The pulse corners, averaging window and stop time of benches/tlp.sp.

    Returns the PWL times, whether each corner is at the level, the window
    of the two meas lines, and the stop time of the tran line.
    """
    source = re.search(r"^Vline\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    if not source:
        raise MeasureError("no Vline pwl source")
    words = source.group(1).split()
    if len(words) % 2:
        raise MeasureError("the pwl source has an odd number of words")
    times = [spice_number(word) for word in words[0::2]]
    at_level = [word.strip("{}").lower() == "vline" for word in words[1::2]]
    windows = re.findall(r"^meas\s+tran\s+\S+\s+avg\s+.*from=(\S+)\s+to=(\S+)", text,
                         re.MULTILINE | re.IGNORECASE)
    if len(windows) != 2 or windows[0] != windows[1]:
        raise MeasureError("the deck needs two meas avg lines over one window")
    window = tuple(spice_number(word) for word in windows[0])
    tran = re.search(r"^tran\s+(\S+)\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not tran:
        raise MeasureError("no tran line")
    return times, at_level, window, spice_number(tran.group(2))


def check_bench(path=BENCH_DECK):
    """Fail unless benches/tlp.sp runs the pulse, window and stop time here."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such deck")
    with open(path) as handle:
        check_bench_text(handle.read(), modelrun.shown_path(path))


def check_bench_text(text, path="benches/tlp.sp"):
    times, at_level, window, stop = bench_pulse(text)
    corners = pulse_corners()
    expected_times = [time for time, _ in corners]
    if len(times) != len(corners) or not numpy.allclose(times, expected_times, rtol=1e-9, atol=1e-15):
        raise MeasureError(f"{path}: the pulse corners {times} are not {expected_times}")
    if at_level != [share == 1.0 for _, share in corners]:
        raise MeasureError(f"{path}: the pulse levels are not those of model/tlp.py")
    if not numpy.allclose(window, averaging_window(), rtol=1e-9, atol=1e-15):
        raise MeasureError(f"{path}: the window {window} is not {averaging_window()}")
    if abs(stop - STOP) > 1e-15:
        raise MeasureError(f"{path}: the run stops at {stop:g} s, not {STOP:g} s")
    if not re.search(r"^\.param\s+vline=\{50\*itlp\}", text, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"{path}: the line is not charged to 50 itlp")
    if not re.search(r"^Rline\s+\S+\s+\S+\s+50\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"{path}: the line is not 50 ohm")


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def curve_name(driven, grounded, polarity):
    return f"{driven.lower()}_{grounded.lower()}_{'pos' if polarity > 0 else 'neg'}"


def curve_label(driven, grounded, polarity):
    return f"{driven} to {grounded} {'+' if polarity > 0 else '-'}"


def curve_words(driven, grounded, polarity):
    return f"{driven} to {grounded}, {'positive' if polarity > 0 else 'negative'}"


def all_runs():
    return [{"curve": curve_name(driven, grounded, polarity), "driven": driven,
             "grounded": grounded, "polarity": polarity, "level": level,
             "name": f"{curve_name(driven, grounded, polarity)}_{level:g}a"}
            for driven, grounded, polarity in CURVES for level in LEVELS_A]


def tlp_deck(run, params, osdi):
    amplitude = run["polarity"] * LINE_OHM * run["level"]
    # share 0 of a negative level would print as -0
    corners = " ".join(f"{time:g} {share * amplitude if share else 0.0:g}"
                       for time, share in pulse_corners())
    start, stop = averaging_window()
    return (modelrun.deck_header(
                f"TLP {'+' if run['polarity'] > 0 else '-'}{run['level']:g} A into a short, "
                f"{run['driven']} to {run['grounded']}, behavioural model", params)
            + "\n" + modelrun.FIXTURE + "\n"
            + f"Vline    LINE 0   pwl({corners})\n"
            + f"Rline    LINE TLP {LINE_OHM:g}\n"
            + modelrun.pin_wiring(run["driven"], run["grounded"], "TLP")
            + "\n.control\n"
            + f"pre_osdi {os.path.abspath(osdi)}\n"
            + "set num_threads=1\n"
            + f"tran {STEP:g} {STOP:g} 0 {STEP:g} uic\n"
            + f"let pin = v({run['driven'].lower()}) - v({run['grounded'].lower()})\n"
            + f"meas tran window_v avg pin       from={start:g} to={stop:g}\n"
            + f"meas tran window_a avg i(vmeter) from={start:g} to={stop:g}\n"
            + 'echo "tlp_v = $&window_v"\n'
            + 'echo "tlp_a = $&window_a"\n'
            + "wrdata wave.txt pin i(vmeter)\n"
            + ".endc\n.end\n")


def agree(ours, theirs, name):
    if abs(ours - theirs) > MEAS_AGREEMENT * max(abs(ours), abs(theirs)) + 1e-9:
        raise MeasureError(f"{name}: {ours:g} here, {theirs:g} from ngspice's meas")


def measure_run(folder, log, run):
    time, (voltage, current) = modelrun.read_wrdata(os.path.join(folder, "wave.txt"), 2)
    modelrun.check_span(time, STOP)
    volts, amps = tlp_point(time, voltage, current, run["polarity"])
    printed = modelrun.printed_values(log, ("tlp_v", "tlp_a"))
    agree(volts, printed["tlp_v"], "tlp_v")
    agree(amps, printed["tlp_a"], "tlp_a")
    return volts, amps


def do_run(run, params, osdi, out):
    folder = os.path.join(out, run["name"])
    shutil.rmtree(folder, ignore_errors=True)
    result = dict(run, status="failed", reason="", volts=None, amps=None)
    try:
        log = modelrun.run_deck(folder, tlp_deck(run, params, osdi))
        result["volts"], result["amps"] = measure_run(folder, log, run)
        result["status"] = "ok"
    except MeasureError as error:
        result["reason"] = str(error)
    return result


def curves_of(results):
    """The I-V curve of each curve name from its measured runs, or the reason it has none."""
    curves = {}
    for driven, grounded, polarity in CURVES:
        name = curve_name(driven, grounded, polarity)
        points = [(result["level"], result["volts"], result["amps"]) for result in results
                  if result["curve"] == name and result["status"] == "ok"]
        try:
            curves[name] = assemble_iv(points, polarity)
        except MeasureError as error:
            curves[name] = str(error)
    return curves


# ---------------------------------------------------------------------------
# Extracted runs
# ---------------------------------------------------------------------------

def signoff_command(config, level, out):
    return ["signoff", "sim", config, "tlp", "--corner", "tt", "--samples", "0",
            "--at", f"itlp={level:g}", "--out", out]


def read_extracted(out):
    """tlp_v and tlp_a of the one run that signoff sim left under `out`."""
    logs = glob.glob(os.path.join(out, "spec", "tlp", "*", "run.log"))
    if len(logs) != 1:
        raise MeasureError(f"{len(logs)} run logs under {out}/spec/tlp, expected 1")
    with open(logs[0]) as handle:
        text = handle.read()
    failure = modelrun.log_failure(text)
    if failure:
        raise MeasureError(f"ngspice: {failure}")
    values = modelrun.printed_values(text, ("tlp_v", "tlp_a"))
    return values["tlp_v"], values["tlp_a"]


def extracted_record(config, level, out):
    return {"level": level, "out": modelrun.shown_path(out), "status": "failed", "reason": "",
            "volts": None, "amps": None,
            "command": " ".join(signoff_command(config, level, modelrun.shown_path(out)))}


def skipped_extracted(config, level, out):
    return dict(extracted_record(config, level, out), reason="not run (--skip-extracted)")


def run_extracted(config, level, out, polarity=1):
    result = extracted_record(config, level, out)
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        try:
            done = subprocess.run(signoff_command(config, level, out), cwd=ROOT, capture_output=True,
                                  text=True, env=environment)
        except OSError as error:
            raise MeasureError(f"signoff could not start: {error}") from None
        with open(os.path.join(out, "signoff_sim.log"), "w") as handle:
            handle.write(done.stdout + done.stderr)
        if done.returncode != 0:
            last = (done.stdout + done.stderr).strip().splitlines()[-1:] or [""]
            raise MeasureError(f"signoff sim exited with {done.returncode}: {last[0]}")
        volts, amps = read_extracted(out)
        if volts * polarity <= 0 or amps * polarity <= 0:
            raise MeasureError(f"{volts:g} V and {amps:g} A against the pulse")
        result.update(volts=volts, amps=amps, status="ok")
    except MeasureError as error:
        result["reason"] = str(error)
    return result


def comparison(extracted, results, curves):
    """Each extracted point beside the model's at the same level."""
    name = curve_name(*EXTRACTED_CURVE)
    rows = []
    for point in extracted:
        model = next((result for result in results if result["curve"] == name
                      and result["level"] == point["level"]), None)
        row = {"level": point["level"], "ext_v": point["volts"], "ext_a": point["amps"],
               "model_v": None, "model_a": None, "dv": None, "dv_pct": None, "da_pct": None,
               "model_v_at_ext_a": None, "dv_at_ext_a": None}
        if model is not None and model["status"] == "ok":
            row.update(model_v=model["volts"], model_a=model["amps"])
        if row["ext_v"] is not None and row["model_v"] is not None:
            row["dv"] = row["model_v"] - row["ext_v"]
            row["dv_pct"] = 100.0 * row["dv"] / row["ext_v"]
            row["da_pct"] = 100.0 * (row["model_a"] - row["ext_a"]) / row["ext_a"]
            curve = curves.get(name)
            if not isinstance(curve, str):
                _, volts, amps = curve
                at = voltage_at_current(volts, amps, row["ext_a"])
                if at is not None:
                    row["model_v_at_ext_a"] = at
                    row["dv_at_ext_a"] = at - abs(row["ext_v"])
        rows.append(row)
    return rows


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def draw(path, curves, extracted, made):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7.0, 5.0))
    # one colour a path; PAD1 is drawn thin over PAD0's wide line, since the
    # model's two pads are the same and their curves may lie on each other
    colours = {("VSS", 1): "tab:blue", ("VSS", -1): "tab:green", ("VDD", 1): "tab:red",
               ("VDD", -1): "tab:orange"}
    for driven, grounded, polarity in CURVES:
        curve = curves[curve_name(driven, grounded, polarity)]
        if isinstance(curve, str):
            continue
        _, volts, amps = curve
        label = f"model, {curve_label(driven, grounded, polarity)}"
        if driven == "VDD":
            style = dict(color="tab:purple", linestyle="-" if polarity > 0 else "--",
                         linewidth=1.4, marker=".", markersize=4)
        elif driven == "PAD0":
            style = dict(color=colours[(grounded, polarity)], linewidth=4.0, alpha=0.35)
        else:
            style = dict(color=colours[(grounded, polarity)], linewidth=1.0, marker=".",
                         markersize=4)
        axes.plot(polarity * volts, polarity * amps, label=label, **style)
    measured = [point for point in extracted if point["status"] == "ok"]
    if measured:
        axes.plot([point["volts"] for point in measured], [point["amps"] for point in measured],
                  "o", markersize=8, markerfacecolor="none", markeredgecolor="black",
                  markeredgewidth=1.5,
                  label=f"extracted, {curve_label(*EXTRACTED_CURVE)}")
    axes.set_xlabel("pulse voltage, 70 to 90% average (V, magnitude)")
    axes.set_ylabel("pulse current (A, magnitude)")
    axes.set_title("100 ns TLP I-V: model (lines) and extracted transistors (circles)",
                   fontsize=10)
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    figure.text(0.01, 0.005, f"model parameters {made['params']} (sha256 {made['params_sha']}), "
                f"{made['revision']}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def write_csv(path, results, extracted, params_shown):
    columns = ["source", "curve", "driven", "grounded", "polarity", "level", "status", "volts",
               "amps", "reason", "params"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, extrasaction="ignore")
        writer.writeheader()
        for result in results:
            writer.writerow(dict(result, source="model", params=params_shown))
        driven, grounded, polarity = EXTRACTED_CURVE
        for point in extracted:
            writer.writerow(dict(point, source="extracted", curve=curve_name(*EXTRACTED_CURVE),
                                 driven=driven, grounded=grounded, polarity=polarity, params=""))


def cell(value, digits=3, sign=True):
    if value is None:
        return "failed"
    if round(value, digits) == 0:
        value = 0.0
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def curve_table(results, name):
    rows = [[f"{result['level']:g}", cell(result["volts"]), cell(result["amps"]), result["status"]]
            for result in results if result["curve"] == name]
    return modelrun.simple_table(["Level (A)", "V (V)", "I (A)", "Status"], rows)


def comparison_table(rows):
    def show(value, digits=3, sign=True):
        return "n/a" if value is None else cell(value, digits, sign)

    table = [[f"{row['level']:g}", show(row["ext_v"]), show(row["ext_a"]), show(row["model_v"]),
              show(row["model_a"]), show(row["dv"]), show(row["dv_pct"], 1),
              show(row["da_pct"], 1), show(row["model_v_at_ext_a"]), show(row["dv_at_ext_a"])]
             for row in rows]
    header = ["Level (A)", "Ext. V", "Ext. I", "Model V", "Model I", "dV (V)", "dV (%)",
              "dI (%)", "Model V at ext. I", "dV at ext. I"]
    return modelrun.simple_table(header, table)


def write_doc(path, png, results, curves, extracted, rows, made):
    doc = modelrun.Document()
    params = made["params"]
    start, stop = averaging_window()
    corners = pulse_corners()
    failed = [result for result in results if result["status"] != "ok"]
    failed_ext = [point for point in extracted if point["status"] != "ok"]
    doc.title("nicrail behavioural model: TLP I-V")
    doc.heading("1. 100 ns transmission-line pulse I-V", "=")
    doc.provenance(made, "tlp")
    doc.para("The same run also simulates the five extracted points of section "
             "1.4 with signoff and draws the figure of section 1.5.")

    doc.heading("1.1 Pulse and fixture", "-")
    doc.para(
        f"The pulse is a {LINE_OHM:g} ohm line charged to {LINE_OHM:g} times the "
        "level, drawn as a PWL voltage source through a 50 ohm resistor, so the "
        "level is the pulse current into a short and the pin pair takes less by "
        f"its own voltage over {LINE_OHM:g} ohm. The source is 0 until "
        f"{corners[1][0] * 1e9:g} ns, rises linearly in {RISE * 1e9:g} ns, stays at "
        f"the charge until {corners[3][0] * 1e9:g} ns and falls linearly in "
        f"{FALL * 1e9:g} ns, {WIDTH * 1e9:g} ns wide between its 50% points "
        f"({pulse_start() * 1e9:g} and {(pulse_start() + WIDTH) * 1e9:g} ns). The "
        f"levels are {', '.join(f'{level:g}' for level in LEVELS_A[:-1])} and "
        f"{LEVELS_A[-1]:g} A, {len(LEVELS_A)} for each curve. The pulse enters the driven "
        "pin through a current meter, the grounded pin returns to the line "
        "through 1 mohm, and the two other pins float through 1 Gohm. The "
        "fixture is that of benches/zap_model.sp: 100 pF of core decoupling and "
        "2.0 pF from each pad to VSS, and no more decoupling, since a TLP tester "
        "meets the part unpowered and off its board. Each run is a "
        f"{STOP * 1e9:g} ns transient from zero (uic) with a {STEP * 1e9:g} ns "
        "largest step (reltol 1e-4, gear), in a folder of its own under "
        f"{made['out']}/; curves.csv there holds every point.")

    doc.heading("1.2 Averaging window", "-")
    doc.para(
        f"Voltage and current are each averaged over {WINDOW[0] * 100:g} to "
        f"{WINDOW[1] * 100:g}% of the pulse, measured from its 50% rising point: "
        f"{start * 1e9:g} to {stop * 1e9:g} ns. The voltage is the driven pin "
        "against the grounded pin, the current the one into the driven pin. The "
        "average is time-weighted over the simulator's own points, interpolated "
        "at both ends of the window. Each model run also prints ngspice's meas "
        "avg over the same window, as benches/tlp.sp does for the extracted runs, "
        f"and the two must agree within {MEAS_AGREEMENT * 100:g}% or the run "
        "fails; meas ends its average at the first time point at or after "
        f"{stop * 1e9:g} ns, a fraction of a nanosecond late. A point whose voltage "
        "or current lies against the pulse fails too.")

    doc.heading("1.3 Curves", "-")
    doc.para(f"{len(results) - len(failed)} of the {len(results)} model runs were "
             f"measured and {len(failed)} failed. Values are signed as measured, in "
             f"volts and amperes, from the model with ``{params}``.")
    for number, (driven, grounded, polarity) in enumerate(CURVES, 1):
        name = curve_name(driven, grounded, polarity)
        doc.heading(f"1.3.{number} {curve_words(driven, grounded, polarity)}", "~")
        doc.raw(curve_table(results, name))

    doc.heading("1.4 Extracted transistors", "-")
    layout = modelrun.describe_file(os.path.join(ROOT, "layout", "nicrail_layout.py"))
    doc.para(
        f"Five levels of {curve_words(*EXTRACTED_CURVE)}, also ran on the extracted "
        "leaf cells: benches/tlp.sp, the same pulse, window and stop time on the "
        "transistor macro of benches/fixture.inc (its kit MIM pad loads and "
        "100 pF of core decoupling), simulated by signoff at tt with the "
        f"configuration's spice options, the cells drawn by make layout from "
        f"{layout[0]} (sha256 {layout[1]}). Before the runs the script checks "
        "that benches/tlp.sp still has the pulse and window above. Each point "
        "ran as")
    doc.literal("\n".join(point["command"] for point in extracted))
    doc.para(
        "The table gives each extracted point beside the model's at the same "
        "level: dV and dI are the model's figure less the extracted one, the "
        "percentages of the extracted one. Since the line is the same, a model "
        "that reads high in voltage reads low in current. The last two columns "
        "compare at equal current: the model's curve interpolated at the "
        "extracted current, and its voltage less the extracted voltage, n/a "
        "where the extracted current lies outside the model's curve.")
    doc.raw(comparison_table(rows))

    doc.heading("1.5 Figure", "-")
    doc.para(
        f"{os.path.basename(png)} is drawn by the same command from the runs it "
        "has just made: the model's curves as lines, in magnitudes, and the "
        "extracted points as circles. PAD1's curves are drawn thin over PAD0's "
        "wide ones, since the model's two pads are the same; VDD to VSS is "
        "dashed for the negative pulse.")
    image = os.path.relpath(os.path.abspath(png), os.path.dirname(os.path.abspath(path)))
    doc.raw(f".. image:: {image}\n")

    doc.heading("1.6 Failures", "-")
    items = [f"model {result['name']}: {result['reason']}" for result in failed]
    items += [f"extracted {point['level']:g} A: {point['reason']}" for point in failed_ext]
    items += [f"curve {name}: {curve}" for name, curve in curves.items() if isinstance(curve, str)]
    if items:
        doc.para("Each failure, with the reason that its run or measurement gave:")
        doc.bullets(items)
    else:
        doc.para("None: every model run and every extracted run finished and was measured.")
    doc.write(path)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = modelrun.model_parser("TLP I-V on the model, five points extracted", "tlp")
    parser.add_argument("--png", default=os.path.join(ROOT, "doc", "tlp.png"),
                        help="plot to draw")
    parser.add_argument("--config", default="signoff/nicrail.toml",
                        help="signoff configuration that holds the tlp bench")
    parser.add_argument("--ext-out", default="build/model/tlp_ext_",
                        help="prefix of the extracted run folders, numbered from 1")
    parser.add_argument("--skip-extracted", action="store_true",
                        help="leave the extracted runs out; they are recorded as failed")
    args = parser.parse_args(argv)

    try:
        modelrun.check_inputs(args.params, args.osdi)
        check_bench()
    except MeasureError as error:
        print(f"tlp: {error}", file=sys.stderr)
        return 2

    made = modelrun.provenance(args.params, "model/tlp.py", argv, args.out)
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    results = modelrun.run_all(all_runs(), lambda run: do_run(run, args.params, args.osdi, out),
                               args.jobs)
    curves = curves_of(results)

    extracted = []
    for number, level in enumerate(EXTRACTED_LEVELS, 1):
        folder = os.path.join(ROOT, f"{args.ext_out}{number}")
        if args.skip_extracted:
            extracted.append(skipped_extracted(args.config, level, folder))
            continue
        print(f"tlp: extracted {level:g} A into {modelrun.shown_path(folder)}", flush=True)
        extracted.append(run_extracted(args.config, level, folder, EXTRACTED_CURVE[2]))
    rows = comparison(extracted, results, curves)

    write_csv(os.path.join(out, "curves.csv"), results, extracted, made["params"])
    draw(args.png, curves, extracted, made)
    write_doc(args.doc, args.png, results, curves, extracted, rows, made)

    failed = [result for result in results if result["status"] != "ok"]
    failed += [point for point in extracted if point["status"] != "ok"]
    for result in results:
        state = (f"{result['volts']:+.3f} V, {result['amps']:+.3f} A" if result["status"] == "ok"
                 else f"failed: {result['reason']}")
        print(f"{result['name']}: {state}")
    for row, point in zip(rows, extracted):
        state = (f"extracted {point['volts']:+.3f} V, {point['amps']:+.3f} A"
                 if point["status"] == "ok" else f"failed: {point['reason']}")
        print(f"extracted {row['level']:g} A: {state}")
    print(f"tlp: {len(results) + len(extracted) - len(failed)} of {len(results) + len(extracted)} "
          f"runs measured with {made['params']}; wrote {args.doc} and {args.png}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
