# ---------------------------------------------------------------------------
# thd.py    THD of the guarded pad from the thd bench
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

SIGNAL_HZ = 50e3
SETTLE_S = 20e-6


def report():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, (pad,) = measure.read_wrdata(os.path.join(folder, "thd_pad.txt"), 1)
    keep = time >= SETTLE_S - 1e-12
    print(f"thd_dbc = {measure.thd_dbc(time[keep], pad[keep], SIGNAL_HZ):.2f}")


if __name__ == "__main__":
    measure.main_report(report)
