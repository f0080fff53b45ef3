# ---------------------------------------------------------------------------
# sweeps.py    HBM zaps over every pin pair on the behavioural model
# ---------------------------------------------------------------------------
"""HBM zaps at 0.5 to 4 kV, both polarities, over the six pin pairs.

    python model/sweeps.py PARAMS [--osdi FILE] [--out DIR] [--doc FILE] [--jobs 1|2]

PARAMS is the model's parameter file (model/defaults.inc, or the
model_params.inc of the fit). Every run gets a folder of its own under
--out with its deck, log and waveform. The results go to results.csv
there and to the datasheet section --doc. A run that fails or cannot be
measured is recorded as failed with its reason, and the command then
exits 1 after writing everything.
"""

import csv
import os
import shutil
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelrun  # noqa: E402
from modelrun import MeasureError, ROOT  # noqa: E402

PAIRS = [("PAD0", "VSS"), ("PAD1", "VSS"), ("PAD0", "VDD"), ("PAD1", "VDD"),
         ("PAD0", "PAD1"), ("VDD", "VSS")]
LEVELS_KV  = (0.5, 1.0, 2.0, 3.0, 4.0)
POLARITIES = (1, -1)

STOP = 2e-6
STEP = 2e-9

# wrdata columns, in this order
WAVES = ("v(pad0)", "v(pad1)", "v(vdd)", "v(vss)", "i(vmeter)")

FIGURES = ("pin_peak_v", "rail_peak_v", "pad0_peak_v", "pad1_peak_v", "peak_a")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def sign_word(polarity):
    if polarity not in (1, -1):
        raise MeasureError(f"polarity must be 1 or -1, not {polarity}")
    return "positive" if polarity > 0 else "negative"


def run_name(zapped, grounded, polarity, kv):
    return f"{zapped.lower()}_{grounded.lower()}_{'pos' if polarity > 0 else 'neg'}_{kv:g}kv"


def all_runs():
    return [{"name": run_name(zapped, grounded, polarity, kv), "zapped": zapped,
             "grounded": grounded, "polarity": polarity, "kv": kv}
            for zapped, grounded in PAIRS for polarity in POLARITIES for kv in LEVELS_KV]


def zap_deck(run, params, osdi):
    volts = run["polarity"] * run["kv"] * 1000.0
    return (modelrun.deck_header(
                f"{sign_word(run['polarity'])} {run['kv']:g} kV HBM, {run['zapped']} to "
                f"{run['grounded']}, behavioural model", params)
            + f".include {modelrun.HBM_SOURCE}\n\n"
            + modelrun.FIXTURE + "\n"
            + f"Xzapper  ZAP 0 hbm_js001 vzap={volts:g}\n"
            + modelrun.pin_wiring(run["zapped"], run["grounded"], "ZAP")
            + "\n.control\n"
            + f"pre_osdi {os.path.abspath(osdi)}\n"
            + "set num_threads=1\n"
            + f"tran {STEP:g} {STOP:g} 0 {STEP:g} uic\n"
            + f"wrdata wave.txt {' '.join(WAVES)}\n"
            + ".endc\n.end\n")


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def finite_record(signal):
    signal = numpy.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size == 0:
        raise MeasureError("a signal must be a non-empty record")
    if not numpy.all(numpy.isfinite(signal)):
        raise MeasureError("a sample is not finite")
    return signal


def peak_toward(signal, polarity):
    """Extreme of a signal in the zap's direction: its largest value for a
    positive zap, its most negative for a negative one, with its sign."""
    signal = finite_record(signal)
    sign_word(polarity)
    return float(signal.max() if polarity > 0 else signal.min())


def largest_magnitude(signal):
    """Value of a signal at its largest magnitude, with its sign."""
    signal = finite_record(signal)
    return float(signal[numpy.argmax(numpy.abs(signal))])


def zap_figures(time, waves, zapped, grounded, polarity, stop=STOP):
    """Figures of one zap from the node voltages and the zap current.

    waves holds v(PAD0), v(PAD1), v(VDD), v(VSS) and the current into the
    zapped pin, each against node 0. The zap current must peak in the zap's
    direction, or the record is not that zap's.
    """
    time = finite_record(time)
    if len(waves) != len(WAVES):
        raise MeasureError(f"{len(waves)} signals, expected {len(WAVES)}")
    waves = [finite_record(wave) for wave in waves]
    if any(wave.shape != time.shape for wave in waves):
        raise MeasureError("time and signals must be equal records")
    modelrun.check_span(time, stop)
    node = dict(zip(modelrun.PINS, waves[:4]))
    if zapped not in node or grounded not in node or zapped == grounded:
        raise MeasureError(f"not a pin pair: {zapped} to {grounded}")
    figures = {
        "pin_peak_v":  peak_toward(node[zapped] - node[grounded], polarity),
        "rail_peak_v": largest_magnitude(node["VDD"] - node["VSS"]),
        "pad0_peak_v": largest_magnitude(node["PAD0"] - node["VSS"]),
        "pad1_peak_v": largest_magnitude(node["PAD1"] - node["VSS"]),
        "peak_a":      largest_magnitude(waves[4]),
    }
    if figures["peak_a"] * polarity <= 0:
        raise MeasureError(f"the zap current peaks at {figures['peak_a']:g} A, "
                           f"against the {sign_word(polarity)} zap")
    return figures


def measure_run(folder, run):
    time, waves = modelrun.read_wrdata(os.path.join(folder, "wave.txt"), len(WAVES))
    return zap_figures(time, waves, run["zapped"], run["grounded"], run["polarity"])


def do_run(run, params, osdi, out):
    """Run and measure one zap; a failure becomes the run's status."""
    folder = os.path.join(out, run["name"])
    shutil.rmtree(folder, ignore_errors=True)
    result = dict(run, status="failed", reason="", **{name: None for name in FIGURES})
    try:
        modelrun.run_deck(folder, zap_deck(run, params, osdi))
        result.update(measure_run(folder, run))
        result["status"] = "ok"
    except MeasureError as error:
        result["reason"] = str(error)
    return result


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def write_csv(path, results, params_shown):
    columns = ["name", "zapped", "grounded", "polarity", "kv", "status", *FIGURES, "reason", "params"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, extrasaction="ignore")
        writer.writeheader()
        for result in results:
            writer.writerow(dict(result, params=params_shown))


def cell(value, digits=2):
    return "failed" if value is None else f"{value:+.{digits}f}"


def zap_label(polarity, kv):
    return f"{'+' if polarity > 0 else '-'}{kv:g} kV"


def pair_table(results, zapped, grounded):
    header = ["Zap", "Pin peak (V)", "Rail (V)", "PAD0 (V)", "PAD1 (V)", "Current (A)", "Status"]
    rows = []
    for result in results:
        if (result["zapped"], result["grounded"]) != (zapped, grounded):
            continue
        rows.append([zap_label(result["polarity"], result["kv"]),
                     cell(result["pin_peak_v"]), cell(result["rail_peak_v"]),
                     cell(result["pad0_peak_v"]), cell(result["pad1_peak_v"]),
                     cell(result["peak_a"], 3), result["status"]])
    return modelrun.simple_table(header, rows)


def find(results, zapped, grounded, polarity, kv):
    for result in results:
        if (result["zapped"], result["grounded"], result["polarity"], result["kv"]) == \
                (zapped, grounded, polarity, kv):
            return result
    raise MeasureError(f"no run {zapped} to {grounded} at {polarity * kv:g} kV")


def pad_pair_text(results):
    parts = []
    for polarity in POLARITIES:
        for kv in (2.0, 4.0):
            result = find(results, "PAD0", "PAD1", polarity, kv)
            parts.append(f"{cell(result['pin_peak_v'])} V at {zap_label(polarity, kv)}")
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def write_doc(path, results, made):
    """The datasheet section of the sweeps, from the results of this run."""
    doc = modelrun.Document()
    params = made["params"]
    failed = [result for result in results if result["status"] != "ok"]
    doc.title("nicrail behavioural model: HBM sweeps")
    doc.heading("1. HBM zaps over every pin pair", "=")
    doc.provenance(made, "sweeps")
    doc.heading("1.1 Runs", "-")
    doc.para(
        "Each run is one HBM zap: the JS-001 source of benches/hbm.inc (100 pF "
        "charged to the zap voltage, 1500 ohm, 4.0 uH, started with uic) at "
        f"{', '.join(f'{kv:g}' for kv in LEVELS_KV[:-1])} and {LEVELS_KV[-1]:g} kV, "
        "positive and negative, over the six pin pairs of PAD0, PAD1, VDD and "
        f"VSS, {len(results)} runs. The zap enters the zapped pin through a current "
        "meter, the grounded pin returns to the zapper through 1 mohm, and the "
        "two other pins float through 1 Gohm. The fixture is that of "
        "benches/zap_model.sp: 100 pF of core decoupling from VDD to VSS and "
        f"2.0 pF from each pad to VSS. Each run is a {STOP * 1e6:g} us transient "
        f"with a {STEP * 1e9:g} ns largest step (reltol 1e-4, gear), in a folder "
        f"of its own under {made['out']}/ with its deck, log and waveform; "
        "results.csv there holds every figure.")
    doc.para("The figures are taken at the simulator's own time points over the "
             f"whole {STOP * 1e6:g} us:")
    doc.bullets([
        "Pin peak: the zapped pin against the grounded pin, at its extreme in the "
        "zap's direction (the largest value of a positive zap, the most negative "
        "value of a negative one).",
        "Rail: VDD to VSS at its largest magnitude, with its sign.",
        "PAD0, PAD1: each pad against VSS at its largest magnitude, with its "
        "sign. The zapped or grounded pad is one of them.",
        "Current: the zap current into the zapped pin at its largest magnitude, "
        "with its sign.",
    ])
    doc.heading("1.2 Results", "-")
    doc.para(f"{len(results) - len(failed)} of the {len(results)} runs were measured "
             f"and {len(failed)} failed; a failed row has no figures, and section "
             "1.4 gives its reason. Voltages are in volts and currents in "
             f"amperes, all from the model with ``{params}``.")
    for number, (zapped, grounded) in enumerate(PAIRS, 1):
        doc.heading(f"1.2.{number} {zapped} zapped, {grounded} grounded", "~")
        doc.raw(pair_table(results, zapped, grounded))
    doc.heading("1.3 PAD0 to PAD1", "-")
    doc.para(
        "A zap from PAD0 to PAD1 passes both steering junctions and the rail: "
        "for a positive zap PAD0's junction to VDD, the clamp from VDD to VSS "
        "and PAD1's junction from VSS, and the other two junctions for a "
        "negative one. The plan puts this path at about 7 V in all. No row of "
        "the specification limits it, and the datasheet states the model's "
        f"figure, the pin peak of table 1.2.5: {pad_pair_text(results)} "
        f"(model, ``{params}``).")
    doc.heading("1.4 Failures", "-")
    if failed:
        doc.para("Each failed run, with the reason that its run or measurement gave:")
        doc.bullets([f"{result['name']}: {result['reason']}" for result in failed])
    else:
        doc.para("None: every run finished and was measured.")
    doc.write(path)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = modelrun.model_parser("HBM zaps over every pin pair on the model", "sweeps")
    args = parser.parse_args(argv)

    try:
        modelrun.check_inputs(args.params, args.osdi)
    except MeasureError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 2

    made = modelrun.provenance(args.params, "model/sweeps.py", argv, args.out)
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    results = modelrun.run_all(all_runs(), lambda run: do_run(run, args.params, args.osdi, out),
                               args.jobs)

    write_csv(os.path.join(out, "results.csv"), results, made["params"])
    write_doc(args.doc, results, made)

    failed = [result for result in results if result["status"] != "ok"]
    for result in results:
        if result["status"] == "ok":
            print(f"{result['name']}: pin {result['pin_peak_v']:+.3f} V, rail "
                  f"{result['rail_peak_v']:+.3f} V, pad0 {result['pad0_peak_v']:+.3f} V, "
                  f"pad1 {result['pad1_peak_v']:+.3f} V, {result['peak_a']:+.3f} A")
        else:
            print(f"{result['name']}: failed: {result['reason']}")
    print(f"sweeps: {len(results) - len(failed)} of {len(results)} runs measured with "
          f"{made['params']}; wrote {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
