# ---------------------------------------------------------------------------
# plots.py    datasheet plots from fresh bench runs
# ---------------------------------------------------------------------------
"""Run the datasheet testbenches and plot what they wrote.

Every curve comes from the run made here, never from a stored waveform.
"""

import glob
import os
import re
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CONFIG = "signoff/nicrail.toml"
RUNS = os.path.join(ROOT, "build", "ds")
DPI = 90

HOLDING_CORNERS = ["tt", "slow_cold", "fast_hot"]
HOLDING_CURRENTS_A = [100e-6, 1e-3, 10e-3, 100e-3, 1.0]
LEAKAGE_TEMPS_C = [-40, 0, 27, 55, 85, 105, 125]
LEAKAGE_POINTS = 51
PAD_CAP_POINTS = 11


class PlotError(Exception):
    pass


def run_bench(bench, out, figure, corners="tt", extra=()):
    """Run one bench into build/ds/OUT and return its spec folder.

    signoff sim exits 1 when a row is missed, which still leaves the
    waveforms, so its exit status is not used. Each run's summary line
    must name `figure` instead, because a run that faulted prints its
    fault there. The folder is emptied first, so a run that wrote nothing
    fails here or in read_wrdata instead of plotting an older run.
    """
    folder = os.path.join(RUNS, out)
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", "0",
               "-j", "2", "--out", folder, *extra]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)

    summaries = [line for line in result.stdout.splitlines() if line.startswith(bench + " ")]
    if not summaries:
        raise PlotError(f"{bench}: signoff sim reported no run (exit {result.returncode})")
    for line in summaries:
        if f"{figure}=" not in line or f"{figure}=none" in line:
            raise PlotError(f"{bench}: run without {figure}: {line}")
    return os.path.join(folder, "spec", bench)


def printed(path, name):
    """Values printed under `name` in a run log, by echo or meas, in order."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no run log")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)")
    values = []
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                values.append(float(match.group(1)))
    if not values or not all(numpy.isfinite(values)):
        raise PlotError(f"{path}: no finite {name}")
    return numpy.array(values)


def run_temperature(folder):
    with open(os.path.join(folder, "run.sp")) as handle:
        for line in handle:
            if line.lower().startswith(".temp "):
                return float(line.split()[1])
    raise PlotError(f"{folder}: run.sp has no .temp line")


# ---------------------------------------------------------------------------
# Zap waveforms
# ---------------------------------------------------------------------------

def plot_zap(corner):
    folder = os.path.join(run_bench("zap", f"zap_{corner}", "rail_peak_v", corner), corner)
    time, (rail, pad, gate) = measure.read_wrdata(os.path.join(folder, "zap_wave.txt"), 3)
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, stop in zip(axes, (60e-9, 5e-6)):
        keep = time <= stop
        scale = 1e9 if stop < 1e-6 else 1e6
        axis.plot(time[keep] * scale, pad[keep], label="PAD0")
        axis.plot(time[keep] * scale, rail[keep], label="VDD to VSS")
        axis.plot(time[keep] * scale, gate[keep], label="GATE")
        axis.set_xlabel("time (ns)" if scale == 1e9 else "time (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].axhline(6.0, color="grey", linestyle=":", linewidth=1)
    axes[0].axhline(5.0, color="grey", linestyle="--", linewidth=1)
    for level in (3.8, 4.6):
        axes[1].axhline(level, color="grey", linestyle=":", linewidth=1)
    axes[1].legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Positive 2 kV HBM zap, PAD0 to VSS, {corner}, extracted layout", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", f"zap_{corner}.png"), dpi=DPI)
    pyplot.close(figure)


# ---------------------------------------------------------------------------
# Pad spectrum
# ---------------------------------------------------------------------------

def plot_thd():
    folder = run_bench("thd", "thd_tt", "thd_dbc")
    figure, axis = pyplot.subplots(figsize=(6, 3.2))
    for vdd_folder in ("tt_vdd_3.0", "tt_vdd_3.6"):
        path = os.path.join(folder, vdd_folder, "thd_pad.txt")
        time, (pad,) = measure.read_wrdata(path, 1)
        keep = time >= 20e-6 - 1e-12
        orders, levels = measure.coherent_spectrum(time[keep], pad[keep], 50e3)
        levels_dbc = 20 * numpy.log10(numpy.maximum(levels, 1e-12))
        axis.plot(orders, levels_dbc, marker=".", linewidth=0.8, label="VDD " + vdd_folder.split("_")[-1] + " V")
    axis.set_xlabel("harmonic of 50 kHz")
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-180, 5)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Pad spectrum, 2.8 Vpp from 1 kohm, tt, extracted layout", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "thd_tt.png"), dpi=DPI)
    pyplot.close(figure)


# ---------------------------------------------------------------------------
# Rail after a fired clamp
# ---------------------------------------------------------------------------

def plot_holding():
    folder = run_bench("holding", "holding", "rail_settled_v", ",".join(HOLDING_CORNERS))
    figure, axis = pyplot.subplots(figsize=(6, 3.4))
    lowest, highest = 3.4, 4.6
    for corner in HOLDING_CORNERS:
        rail = printed(os.path.join(folder, corner, "run.log"), "rail_settled_v")
        if len(rail) != len(HOLDING_CURRENTS_A):
            raise PlotError(f"holding {corner}: {len(rail)} rail values, expected {len(HOLDING_CURRENTS_A)}")
        print(f"holding {corner}: rail_settled_v " + " ".join(f"{value:.3f}" for value in rail))
        axis.plot(HOLDING_CURRENTS_A, rail, marker="o", label=corner)
        lowest, highest = min(lowest, rail.min() - 0.1), max(highest, rail.max() + 0.1)
    axis.set_xscale("log")
    axis.axhline(3.8, color="grey", linestyle="--", linewidth=1)
    axis.axhline(3.6, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("forced clamp current (A)")
    axis.set_ylabel("VDD to VSS (V)")
    axis.set_ylim(lowest, highest)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Rail 19 us after a 1.33 A firing pulse, extracted layout", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "holding.png"), dpi=DPI)
    pyplot.close(figure)


# ---------------------------------------------------------------------------
# Pad leakage against temperature
# ---------------------------------------------------------------------------

def plot_leakage():
    temps = ",".join(str(temp) for temp in LEAKAGE_TEMPS_C)
    folder = run_bench("leakage", "leakage", "pad_leak_na", extra=("--at", "temp=" + temps))
    runs = sorted((run_temperature(path), path) for path in glob.glob(os.path.join(folder, "tt_temp_*")))
    if [temp for temp, _ in runs] != [float(temp) for temp in LEAKAGE_TEMPS_C]:
        raise PlotError(f"leakage: runs at {[temp for temp, _ in runs]}, expected {LEAKAGE_TEMPS_C}")

    figure, (sweep_axis, peak_axis) = pyplot.subplots(1, 2, figsize=(9, 3.2))
    peaks = []
    for temp, path in runs:
        _, (pad, leak) = measure.read_wrdata(os.path.join(path, "leakage_sweep.txt"), 2)
        if len(pad) != LEAKAGE_POINTS:
            raise PlotError(f"{path}: {len(pad)} sweep points, expected {LEAKAGE_POINTS}")
        peak = printed(os.path.join(path, "run.log"), "pad_leak_na")[-1]
        if not numpy.isclose(peak, leak.max(), rtol=1e-3):
            raise PlotError(f"{path}: printed {peak} nA against a swept maximum of {leak.max()} nA")
        peaks.append(peak)
        print(f"leakage tt {temp:g} C: pad_leak_na {peak:.4g}")
        sweep_axis.plot(pad, leak, label=f"{temp:g} C")
    sweep_axis.set_yscale("log")
    sweep_axis.set_xlabel("PAD0 (V)")
    sweep_axis.set_ylabel("pad current magnitude (nA)")
    sweep_axis.grid(True, alpha=0.3)
    sweep_axis.legend(fontsize=7, ncol=2)

    peak_axis.plot([temp for temp, _ in runs], peaks, marker="o")
    peak_axis.axhline(50, color="grey", linestyle="--", linewidth=1)
    peak_axis.set_yscale("log")
    peak_axis.set_xlabel("temperature (C)")
    peak_axis.set_ylabel("largest, 0.2 V to VDD - 0.2 V (nA)")
    peak_axis.grid(True, alpha=0.3)
    figure.suptitle("Pad leakage, tt, VDD 3.3 V, extracted layout", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "leakage_tt.png"), dpi=DPI)
    pyplot.close(figure)


# ---------------------------------------------------------------------------
# Pad capacitance against voltage
# ---------------------------------------------------------------------------

def pad_cap_curve(out, extra):
    folder = os.path.join(run_bench("pad_cap", out, "pad_cap_pf", extra=extra), "tt")
    bias = printed(os.path.join(folder, "run.log"), "pad_bias_v")
    cap = printed(os.path.join(folder, "run.log"), "pad_cap_pf")
    if len(bias) != PAD_CAP_POINTS or len(cap) != PAD_CAP_POINTS:
        raise PlotError(f"{folder}: {len(bias)} biases and {len(cap)} capacitances, expected {PAD_CAP_POINTS}")
    if numpy.any(cap <= 0):
        raise PlotError(f"{folder}: a pad capacitance is not positive")
    print(f"pad_cap {out}: {cap[0]:.3f} pF at {bias[0]:.2f} V to {cap[-1]:.3f} pF at {bias[-1]:.2f} V")
    return bias, cap


def plot_pad_cap():
    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    for out, extra, label, style in (("pad_cap_schematic", ("--schematic",), "schematic", "-"),
                                     ("pad_cap_layout", (), "extracted layout", "--")):
        bias, cap = pad_cap_curve(out, extra)
        axis.plot(bias, cap, marker="o", linestyle=style, label=label)
    axis.set_xlabel("PAD0 DC (V)")
    axis.set_ylabel("pad capacitance (pF)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Pad capacitance at 1 MHz, tt, schematic and extracted layout", fontsize=10)
    figure.text(0.5, 0.01, "The schematic stands in, because the extracted steering netlist gives wrong junction areas.",
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(os.path.join(ROOT, "doc", "pad_cap_tt.png"), dpi=DPI)
    pyplot.close(figure)


if __name__ == "__main__":
    plots = {
        "pad_cap": plot_pad_cap,
        "leakage": plot_leakage,
        "holding": plot_holding,
        "zap":     lambda: (plot_zap("tt"), plot_zap("slow_cold")),
        "thd":     plot_thd,
    }
    names = sys.argv[1:] or list(plots)
    unknown = [name for name in names if name not in plots]
    if unknown:
        sys.exit(f"plots: unknown plot {' '.join(unknown)}; known: {' '.join(plots)}")
    try:
        for name in names:
            plots[name]()
    except (PlotError, measure.MeasureError) as error:
        sys.exit(f"plots: {error}")
