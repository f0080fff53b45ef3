# ---------------------------------------------------------------------------
# rebounds.py    clamp gate rebound count of a zap
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure


def report():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, (gate, current) = measure.read_wrdata(os.path.join(folder, "zap_gate.txt"), 2)
    print(f"gate_rebounds = {measure.gate_rebounds(gate, current)}")


if __name__ == "__main__":
    measure.main_report(report)
