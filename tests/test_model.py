# ---------------------------------------------------------------------------
# test_model.py    steering module of the behavioural model against its equations
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "nicrail.va")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
THERMAL_VOLTAGE = BOLTZMANN * 300.15 / CHARGE


# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    # A missing compiler must fail the test, not skip it.
    assert shutil.which("openvaf"), "openvaf is not on the PATH"
    target = tmp_path_factory.mktemp("model") / "nicrail.osdi"
    subprocess.run(["openvaf", SOURCE, "-o", str(target)], check=True, capture_output=True)
    return target


def pad_current(osdi, folder, source, parameters):
    deck = folder / "steer.sp"
    deck.write_text(
        "* steering module at one pad bias\n"
        f".model steer nicrail_steer_model {parameters}\n"
        "N1 PAD 0 0 steer\n"
        f"{source}\n"
        ".control\n"
        f"pre_osdi {osdi}\n"
        "set num_threads=1\n"
        "op\n"
        'echo "pad_v = $&v(pad)"\n'
        'echo "pad_a = $&i(vmeter)"\n'
        ".endc\n"
        "Vmeter DRIVE PAD 0\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    values = dict(re.findall(r"^(pad_[va]) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(values) == {"pad_v", "pad_a"}, result.stdout + result.stderr
    return float(values["pad_v"]), float(values["pad_a"])


# ---------------------------------------------------------------------------
# Pad to VDD, below the knee
# ---------------------------------------------------------------------------

def test_pad_to_vdd_exponential(osdi, tmp_path):
    parameters = "p_is=1e-14 p_n=1 p_ik=1 p_rs=0 n_is=1e-20 n_ik=1"
    voltage, current = pad_current(osdi, tmp_path, "Vpad DRIVE 0 0.6", parameters)
    expected = 1e-14 * (math.exp(0.6 / THERMAL_VOLTAGE) - 1.0)
    assert voltage == pytest.approx(0.6)
    assert current == pytest.approx(expected, rel=0.01)


# ---------------------------------------------------------------------------
# VSS to pad, above the knee with series resistance
# ---------------------------------------------------------------------------

def test_vss_to_pad_knee_and_resistance(osdi, tmp_path):
    parameters = "p_is=1e-20 p_ik=1 n_is=1e-14 n_n=1.5 n_ik=10m n_rs=2"
    voltage, current = pad_current(osdi, tmp_path, "Ipad DRIVE 0 0.1", parameters)
    slope = 1.5 * THERMAL_VOLTAGE
    knee = slope * math.log(10e-3 / 1e-14 + 1.0)
    expected = -(knee + (0.1 - 10e-3) * slope / (10e-3 + 1e-14) + 0.1 * 2.0)
    assert current == pytest.approx(-0.1, rel=1e-6)
    assert voltage == pytest.approx(expected, rel=0.01)
