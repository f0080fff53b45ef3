# ---------------------------------------------------------------------------
# test_model.py    behavioural model modules against their equations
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


# ---------------------------------------------------------------------------
# Hold loop, output and release flag
# ---------------------------------------------------------------------------

HOLD = dict(vhold=4.2, i0=5e-6, ve=0.05, isrc=20e-6, isnk=40e-6, irel=200e-6,
            vflag=4.3, vfall=3.9)


def hold_output(rail):
    """Output of nicrail_hold_model with the gate clear of both rails."""
    x = ((rail - HOLD["vhold"]) / HOLD["ve"]
         + math.asinh(HOLD["i0"] * (HOLD["isnk"] - HOLD["isrc"]) / (2 * HOLD["isrc"] * HOLD["isnk"])))
    source = HOLD["isrc"] / (1.0 + HOLD["isrc"] / HOLD["i0"] * math.exp(-x))
    sink = HOLD["isnk"] / (1.0 + HOLD["isnk"] / HOLD["i0"] * math.exp(x))
    return source - sink


def hold_currents(osdi, folder):
    """Gate current out of the hold module on a rail that rises past the
    flag level and falls back inside the hysteresis, the gate at 1.0 V."""
    parameters = " ".join(f"{name}={value:g}" for name, value in HOLD.items())
    deck = folder / "hold.sp"
    deck.write_text(
        "* hold module on a rail up and down\n"
        f".model hold nicrail_hold_model {parameters} cmiller=0 tflag=10n\n"
        "N1 VDD 0 GATE hold\n"
        "Vrail VDD 0 pwl(0 4.0 1u 4.0 2u 4.6 3u 4.6 4u 4.0 5u 4.0 6u 4.2 7u 4.2 8u 3.5)\n"
        "Vgate GATE 0 1.0\n"
        ".control\n"
        f"pre_osdi {osdi}\n"
        "set num_threads=1\n"
        "tran 10n 9u uic\n"
        "meas tran before find i(vgate) at=0.9u\n"
        "meas tran above find i(vgate) at=2.9u\n"
        "meas tran inside find i(vgate) at=4.9u\n"
        "meas tran level find i(vgate) at=6.9u\n"
        "meas tran below find i(vgate) at=8.9u\n"
        'echo "before_a = $&before"\n'
        'echo "above_a = $&above"\n'
        'echo "inside_a = $&inside"\n'
        'echo "level_a = $&level"\n'
        'echo "below_a = $&below"\n'
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    values = dict(re.findall(r"^(\w+)_a = (\S+)$", result.stdout, re.MULTILINE))
    names = {"before", "above", "inside", "level", "below"}
    assert set(values) == names, result.stdout + result.stderr
    return {name: float(value) for name, value in values.items()}


def test_hold_output_with_the_flag_down_adds_the_release_sink(osdi, tmp_path):
    currents = hold_currents(osdi, tmp_path)
    assert currents["before"] == pytest.approx(hold_output(4.0) - HOLD["irel"], rel=1e-3)
    assert currents["below"] == pytest.approx(hold_output(3.5) - HOLD["irel"], rel=1e-3)


def test_hold_output_with_the_flag_up_is_the_output_alone(osdi, tmp_path):
    currents = hold_currents(osdi, tmp_path)
    assert currents["above"] == pytest.approx(hold_output(4.6), rel=1e-3)
    assert currents["inside"] == pytest.approx(hold_output(4.0), rel=1e-3)
    assert currents["inside"] < 0
    assert abs(currents["level"]) < 1e-9
