# ---------------------------------------------------------------------------
# zap_readout.py    gate rebounds, hold ring and hold window of a zap
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure


def report():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, (gate, current) = measure.read_wrdata(os.path.join(folder, "zap_gate.txt"), 2)
    print(f"gate_rebounds = {measure.gate_rebounds(gate, current)}")

    time, (rail, pad, gate) = measure.read_wrdata(os.path.join(folder, "zap_wave.txt"), 3)
    print(f"rail_hold_ring_v = {measure.hold_ring(time, rail):.4f}")

    # one figure, judged at both ends of the window
    lowest, highest = measure.hold_window(time, rail)
    print(f"rail_hold_window_v = {lowest:.4f}")
    print(f"rail_hold_window_v = {highest:.4f}")


if __name__ == "__main__":
    measure.main_report(report)
