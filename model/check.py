# ---------------------------------------------------------------------------
# check.py    behavioural model against the transistors at 2 kV
# ---------------------------------------------------------------------------
"""Fit the model at the signoff corner and compare its 2 kV zap.

Runs as the model_check command bench. The fit runs the block testbenches
on the sign-off netlist, then the positive 2 kV zap from PAD0 to VSS runs
once on the transistors (benches/zap.sp) and once on the model
(benches/zap_model.sp) with the fitted parameters. Exits non-zero when any
simulation fails.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

SOURCE = os.path.join(ROOT, "model", "nicrail.va")

# figures compared, as both zap decks print them
FIGURES = {"rail_peak_v": "rail_peak_error_pct",
           "rail_first_peak_v": "first_peak_error_pct",
           "pad_peak_v": "pad_peak_error_pct"}


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def error_pct(model, transistors):
    """Model error in percent of the transistor figure, as a magnitude."""
    if not transistors > 0:
        raise MeasureError(f"the transistor figure {transistors:g} is not positive")
    return abs(model - transistors) / transistors * 100.0


def compare(model_run, transistor_run):
    """Percent errors and both sets of figures, by printed name."""
    errors, figures = {}, {}
    for name, error in FIGURES.items():
        model = model_run.value(name)
        transistors = transistor_run.value(name)
        figures[f"model_{name}"] = model
        figures[f"transistor_{name}"] = transistors
        errors[error] = error_pct(model, transistors)
    return errors, figures


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def compile_model(folder):
    target = os.path.join(folder, "nicrail.osdi")
    result = subprocess.run(["openvaf", SOURCE, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(target):
        raise MeasureError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target


def model_zap(runner, osdi, params):
    """The model zap deck with the fitted parameters and its own osdi.

    The sign-off header comes first, as in every run here, so the model
    sees the corner temperature.
    """
    replace = [("pre_osdi build/model/nicrail.osdi", f"pre_osdi {osdi}"),
               (".include model/defaults.inc", f".include {params}")]
    return runner.bench("zap_model", replace=replace)


def main():
    try:
        runner, path, params = fit.fit_corner()
        osdi = compile_model(runner.folder)
        transistors = runner.bench("zap")
        model = model_zap(runner, osdi, path)
        errors, figures = compare(model, transistors)
    except MeasureError as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1

    fit.print_params(params)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in errors.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
