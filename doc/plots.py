# ---------------------------------------------------------------------------
# plots.py    datasheet plots from fresh bench runs
# ---------------------------------------------------------------------------
"""Run the zap and thd testbenches and plot what they wrote.

Every curve comes from the run made here, never from a stored waveform.
"""

import os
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


def run_bench(bench, corner="tt"):
    # signoff sim exits 1 when a row is missed, which still leaves the
    # waveforms. The folder is emptied first, so a run that wrote none
    # fails in read_wrdata instead of plotting an older run.
    folder = os.path.join(ROOT, "build", "signoff", f"nicrail.sim.{bench}")
    shutil.rmtree(folder, ignore_errors=True)
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"], cwd=ROOT)
    return os.path.join(folder, "spec", bench)


# ---------------------------------------------------------------------------
# Zap waveforms
# ---------------------------------------------------------------------------

def plot_zap(corner):
    folder = os.path.join(run_bench("zap", corner), corner)
    time, (rail, pad, gate) = measure.read_wrdata(os.path.join(folder, "zap_wave.txt"), 3)
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, stop in zip(axes, (60e-9, 3e-6)):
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
    axes[1].legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Positive 2 kV HBM zap, PAD0 to VSS, {corner}, extracted layout", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", f"zap_{corner}.png"), dpi=90)


# ---------------------------------------------------------------------------
# Pad spectrum
# ---------------------------------------------------------------------------

def plot_thd():
    folder = run_bench("thd")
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
    figure.savefig(os.path.join(ROOT, "doc", "thd_tt.png"), dpi=90)


if __name__ == "__main__":
    plot_zap("tt")
    plot_zap("slow_cold")
    plot_thd()
