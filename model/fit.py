# ---------------------------------------------------------------------------
# fit.py    behavioural model parameters from the block circuits
# ---------------------------------------------------------------------------
"""Simulate the block circuits at one corner and fit the model parameters.

Run as a signoff command bench. Every deck includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, runs once in $SIGNOFF_DIR, and the fitted values go to
model_params.inc there as .param lines and to stdout as fit_NAME = value.
"""

import math
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

CELLS = ["nicrail_steer", "nicrail_clamp", "nicrail_trigger", "nicrail_hold", "nicrail_core", "nicrail"]


# ---------------------------------------------------------------------------
# Junction fits
# ---------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def merged_curve(voltage, current):
    """Sort an I-V record by current and drop repeated currents."""
    voltage = numpy.asarray(voltage, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.size == 0:
        raise MeasureError("voltage and current must be equal, non-empty records")
    if not (numpy.all(numpy.isfinite(voltage)) and numpy.all(numpy.isfinite(current))):
        raise MeasureError("an I-V sample is not finite")
    order = numpy.argsort(current)
    current, voltage = current[order], voltage[order]
    keep = numpy.concatenate(([True], numpy.diff(current) > 0))
    return voltage[keep], current[keep]


def fit_exponential(voltage, current, vt, low=10e-9, high=10e-6, points=5):
    """Saturation current and ideality from the points between low and high.

    Fits ln I against V by least squares, so the -1 of the diode law and
    the series drop must both be negligible in the window.
    """
    voltage, current = merged_curve(voltage, current)
    window = (current >= low) & (current <= high)
    if numpy.count_nonzero(window) < points:
        raise MeasureError(f"fewer than {points} I-V points between {low:g} and {high:g} A")
    slope, intercept = numpy.polyfit(voltage[window], numpy.log(current[window]), 1)
    if slope <= 0:
        raise MeasureError("the junction current does not rise with voltage")
    return math.exp(intercept), 1.0 / (slope * vt)


def junction_voltage(current, saturation, ideality, vt, knee):
    """Drop of the junction alone: exponential below the knee, its tangent above."""
    current = numpy.asarray(current, dtype=float)
    nvt = ideality * vt
    knee_voltage = nvt * math.log(knee / saturation + 1.0)
    tangent = nvt / (knee + saturation)
    below = nvt * numpy.log(numpy.maximum(current, 0.0) / saturation + 1.0)
    above = knee_voltage + (current - knee) * tangent
    return numpy.where(current <= knee, below, above)


def diode_voltage(current, saturation, ideality, vt, knee, series):
    return junction_voltage(current, saturation, ideality, vt, knee) + series * numpy.asarray(current)


def series_for_knee(voltage, current, saturation, ideality, vt, knee):
    """Least-squares series resistance for one knee, and the residual."""
    junction = junction_voltage(current, saturation, ideality, vt, knee)
    series = max(float(numpy.dot(current, voltage - junction) / numpy.dot(current, current)), 0.0)
    residual = float(numpy.sum((voltage - junction - series * current) ** 2))
    return series, residual


def fit_knee(voltage, current, saturation, ideality, vt, low=10e-6, high=2.67, grid=400):
    """Knee current and series resistance of the points between low and high.

    The knee is the one whose curve, with its best series resistance,
    leaves the least squared voltage error. A log grid over the window is
    searched first, then a fine grid around its best point.
    """
    voltage, current = merged_curve(voltage, current)
    window = (current >= low) & (current <= high * (1 + 1e-9))
    if numpy.count_nonzero(window) < 10:
        raise MeasureError(f"fewer than 10 I-V points between {low:g} and {high:g} A")
    voltage, current = voltage[window], current[window]
    if current[-1] < 0.9 * high:
        raise MeasureError(f"the I-V record stops at {current[-1]:g} A, short of {high:g} A")

    def best(knees):
        scored = [(series_for_knee(voltage, current, saturation, ideality, vt, knee), knee)
                  for knee in knees]
        (series, _), knee = min(scored, key=lambda item: item[0][1])
        return knee, series

    knee, _ = best(numpy.geomspace(low, high, grid))
    step = (high / low) ** (1.0 / (grid - 1))
    return best(numpy.geomspace(knee / step, knee * step, 41))


# ---------------------------------------------------------------------------
# Clamp fits
# ---------------------------------------------------------------------------

def fit_lambda(drain, current, low, high):
    """Channel-length modulation from a saturated output curve between low and high volts."""
    drain = numpy.asarray(drain, dtype=float)
    current = numpy.asarray(current, dtype=float)
    window = (drain >= low) & (drain <= high)
    if numpy.count_nonzero(window) < 5:
        raise MeasureError(f"fewer than 5 output points between {low:g} and {high:g} V")
    slope, intercept = numpy.polyfit(drain[window], current[window], 1)
    if intercept <= 0:
        raise MeasureError("the saturated current does not extrapolate to a positive value")
    return slope / intercept


def fit_square_law(voltage, current, modulation=0.0, low=50e-3, high=2.67):
    """k and vth of Id = k/2 (V - vth)^2 (1 + lambda V) with the gate at the drain."""
    voltage = numpy.asarray(voltage, dtype=float)
    current = numpy.asarray(current, dtype=float)
    window = (current >= low) & (current <= high * (1 + 1e-9))
    if numpy.count_nonzero(window) < 5:
        raise MeasureError(f"fewer than 5 clamp points between {low:g} and {high:g} A")
    root = numpy.sqrt(current[window] / (1.0 + modulation * voltage[window]))
    slope, intercept = numpy.polyfit(voltage[window], root, 1)
    if slope <= 0:
        raise MeasureError("the clamp current does not rise with the gate")
    return 2.0 * slope ** 2, -intercept / slope


# ---------------------------------------------------------------------------
# Trigger and hold fits
# ---------------------------------------------------------------------------

def fit_rc(time, rail, detector, start, stop):
    """Time constant of a first-order detector that follows a moving rail.

    Uses d(detector)/dt = (rail - detector) / tau over start to stop, so a
    rail that sags while the clamp conducts does not bias the result.
    """
    time = numpy.asarray(time, dtype=float)
    window = (time >= start) & (time <= stop)
    if numpy.count_nonzero(window) < 10:
        raise MeasureError("fewer than 10 detector samples in the fit window")
    slope = numpy.gradient(numpy.asarray(detector, dtype=float), time)[window]
    drive = (numpy.asarray(rail, dtype=float) - numpy.asarray(detector, dtype=float))[window]
    if numpy.dot(slope, slope) <= 0:
        raise MeasureError("the detector does not move")
    tau = float(numpy.dot(drive, slope) / numpy.dot(slope, slope))
    if tau <= 0:
        raise MeasureError("the detector moves away from the rail")
    return tau


def first_crossing(time, signal, level, after=0.0, rising=True):
    """Linear-interpolated time of the first crossing of level after `after`."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float) - level
    if not rising:
        signal = -signal
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if signal[index - 1] < 0 <= signal[index]:
            share = -signal[index - 1] / (signal[index] - signal[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError(f"no crossing of {level:g} after {after:g} s")


def hold_line(current_low, rail_low, current_high, rail_high):
    """Hold level at zero clamp current and the slope of current against rail.

    The slope may come out negative. The transistor hold line droops as the
    gate-keyed boost raises the bias at a higher gate, so the sign is kept
    as measured rather than refused.
    """
    if current_high <= current_low:
        raise MeasureError("the hold currents must rise")
    if not (math.isfinite(rail_low) and math.isfinite(rail_high)):
        raise MeasureError("a hold rail is not finite")
    if abs(rail_high - rail_low) < 1e-6:
        raise MeasureError("the rail does not move with the clamp current")
    conductance = (current_high - current_low) / (rail_high - rail_low)
    return rail_low - current_low / conductance, conductance


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def subcircuits(path):
    """Subcircuit bodies of a netlist by lower-case name."""
    found = {}
    name, lines = None, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name, lines = words[1].lower(), [line]
            elif name is not None:
                lines.append(line)
                if words and words[0].lower() == ".ends":
                    found[name] = "".join(lines)
                    name = None
    return found


def missing_cells(netlist):
    """Cells the decks need that the signoff netlist does not hold.

    A command bench gets the cells of its own entry only, so the rest are
    taken from the schematics and named on stderr.
    """
    have = subcircuits(netlist)
    text = []
    for cell in CELLS:
        if cell in have:
            continue
        source = "nicrail.sp" if cell in ("nicrail", "nicrail_core") else f"{cell}.sp"
        schematic = subcircuits(os.path.join(ROOT, "circuits", source))
        if cell not in schematic:
            raise MeasureError(f"{cell} is in neither the netlist nor circuits/{source}")
        print(f"note: {cell} from circuits/{source}", file=sys.stderr)
        text.append(schematic[cell])
    return "".join(text)


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.extra = missing_cells(netlist)

    def run(self, name, body, control):
        """Write and run one deck, and fail on any ngspice error."""
        deck = os.path.join(self.folder, f"fit_{name}.sp")
        log = os.path.join(self.folder, f"fit_{name}.log")
        with open(deck, "w") as handle:
            handle.write(f"* fit_{name}\n.include {self.header}\n.include {self.netlist}\n")
            handle.write(self.extra)
            handle.write(body)
            handle.write("\n.control\nset num_threads=1\n" + control + "\n.endc\n.end\n")
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise MeasureError(f"fit_{name}: ngspice failed, see {log}")
        return text

    def wave(self, name, columns):
        return read_wrdata(os.path.join(self.folder, name), columns)


def printed(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"{name} was not printed")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{name} is not a number: {match.group(1)}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def capacitance_control(**sources):
    """Control lines of one AC run at 1 MHz, printing C = |Im(I)| / omega per source."""
    lines = ["ac lin 1 1meg 1meg", "let omega = 2 * pi * 1e6"]
    for name, source in sources.items():
        lines += [f"let {name} = abs(imag(i({source}))) / omega", f'echo "{name} = $&{name}"']
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Steering
# ---------------------------------------------------------------------------

STEER_DECK = """
Xlow    PAD_L 0 0 nicrail_steer
Vlow    PAD_L 0 0
Xhigh   PAD_H 0 0 nicrail_steer
Ihigh   0 PAD_H 0
Xcap    PAD_C VDD_C VSS_C nicrail_steer
Vpad    PAD_C 0 {vdd/2} ac 1
Vvdd    VDD_C 0 {vdd}
Vvss    VSS_C 0 0
"""

STEER_CONTROL = """
dc Vlow 0 1.1 0.005
let current = -i(vlow)
wrdata steer_low_p.txt current
dc Vlow 0 -1.1 -0.005
let current = i(vlow)
let drop = -v(pad_l)
wrdata steer_low_n.txt current drop
dc Ihigh 0 2.7 0.01
wrdata steer_high_p.txt v(pad_h)
dc Ihigh 0 -2.7 -0.01
let drop = -v(pad_h)
wrdata steer_high_n.txt drop
""" + capacitance_control(p_cj="vvdd", n_cj="vvss")


def fit_steering(runner, vt):
    text = runner.run("steer", STEER_DECK, STEER_CONTROL)
    params = {}

    # pad to VDD
    voltage, (current,) = runner.wave("steer_low_p.txt", 1)
    sweep, (pad,) = runner.wave("steer_high_p.txt", 1)
    params.update(junction_params("p", voltage, current, sweep, pad, vt))

    # VSS to pad
    _, (current, drop) = runner.wave("steer_low_n.txt", 2)
    sweep, (pad,) = runner.wave("steer_high_n.txt", 1)
    params.update(junction_params("n", drop, current, -sweep, pad, vt))

    # junction capacitance at mid supply
    params["p_cj"] = printed(text, "p_cj")
    params["n_cj"] = printed(text, "n_cj")
    return params


def junction_params(prefix, low_voltage, low_current, high_current, high_voltage, vt):
    saturation, ideality = fit_exponential(low_voltage, low_current, vt)
    low_current = numpy.asarray(low_current)
    high_current = numpy.asarray(high_current)
    lower = low_current < 10e-3
    upper = high_current >= 10e-3
    voltage = numpy.concatenate((numpy.asarray(low_voltage)[lower], numpy.asarray(high_voltage)[upper]))
    current = numpy.concatenate((low_current[lower], high_current[upper]))
    knee, series = fit_knee(voltage, current, saturation, ideality, vt)
    return {f"{prefix}_is": saturation, f"{prefix}_n": ideality,
            f"{prefix}_ik": knee, f"{prefix}_rs": series}


# ---------------------------------------------------------------------------
# Clamp
# ---------------------------------------------------------------------------

# The second curve holds the gate at 1.5 V, under the 1.8 V that the
# diode-connected clamp needs for 2.67 A, so the current stays inside the
# fitted range. The slope is read from 1.8 to 3.0 V only, because above
# about 3.3 V the kit's impact ionisation lifts the current steeply, which
# a square law cannot follow.
CLAMP_GATE       = 1.5
CLAMP_SATURATED  = 1.8
CLAMP_IONISATION = 3.0

CLAMP_DECK = f"""
Xdiode  DRAIN_D 0 DRAIN_D nicrail_clamp
Idiode  0 DRAIN_D 0
Xout    DRAIN_O 0 GATE_O nicrail_clamp
Vgate   GATE_O  0 {CLAMP_GATE}
Vdrain  DRAIN_O 0 0
Xcap    DRAIN_C 0 GATE_C nicrail_clamp
Vgatec  GATE_C  0 0 ac 1
Vdrainc DRAIN_C 0 {{vdd}}
"""

CLAMP_CONTROL = """
dc Idiode 0 2.7 0.01
wrdata clamp_diode.txt v(drain_d)
dc Vdrain 0 4.5 0.02
let current = -i(vdrain)
wrdata clamp_out.txt current
""" + capacitance_control(gate_cap="vgatec", drain_cap="vdrainc")


def fit_clamp(runner):
    text = runner.run("clamp", CLAMP_DECK, CLAMP_CONTROL)
    current, (voltage,) = runner.wave("clamp_diode.txt", 1)
    drain, (output,) = runner.wave("clamp_out.txt", 1)
    modulation = fit_lambda(drain, output, CLAMP_SATURATED, CLAMP_IONISATION)
    k, vth = fit_square_law(voltage, current, modulation)

    # gate capacitance at 1 MHz, gate at 0 and drain at the supply
    # The gate-to-bulk part sits on VSS with the source, so it goes to cgs.
    gate_cap = printed(text, "gate_cap")
    drain_cap = printed(text, "drain_cap")
    return {"k": k, "vth": vth, "lambda": modulation,
            "cgs": gate_cap - drain_cap, "cgd": drain_cap}


# ---------------------------------------------------------------------------
# Trigger
# ---------------------------------------------------------------------------

TRIGGER_DECK = """
Vstep   STEP_SRC 0 pwl(0 0 1n 4.5)
Rstep   STEP_SRC VDD_STEP 1
Xstep   VDD_STEP 0 GATE_STEP GATE_STEP nicrail_core
"""

TRIGGER_CONTROL = """
tran 0.1n 300n 0 0.2n uic
wrdata trigger_step.txt v(vdd_step) v(xstep.xtrigger.detect) v(xstep.xtrigger.stage2)
"""


def fit_trigger(runner):
    runner.run("trigger", TRIGGER_DECK, TRIGGER_CONTROL)
    time, (rail, detector, stage2) = runner.wave("trigger_step.txt", 3)

    # release where the predriver crosses half the rail
    release = first_crossing(time, stage2 - rail / 2, 0.0, after=2e-9)
    tau = fit_rc(time, rail, detector, 5e-9, 0.8 * release)
    at_release = numpy.interp(release, time, (rail - detector) / numpy.maximum(rail, 1e-3))
    return {"tau": tau, "ftrip": float(at_release)}


# ---------------------------------------------------------------------------
# Hold
# ---------------------------------------------------------------------------

HOLD_LOW  = 1e-3
HOLD_HIGH = 10e-3

HOLD_DECK = f"""
.include {ROOT}/benches/supply.inc
.subckt fit_fixture PAD0 PAD1 VDD VSS
Xdut    PAD0 PAD1 VDD VSS nicrail
Cdecap  VDD VSS 100p
Xload0  PAD0 VSS cap_cmim w=36.5u l=36.5u
Xload1  PAD1 VSS cap_cmim w=36.5u l=36.5u
.ends fit_fixture

Ilow    0 VDD_L pwl(0 1u 2u {HOLD_LOW})
Xlow    PADL0 PADL1 VDD_L 0 fit_fixture
Xpadsl  PADL0 PADL1 0 quiet_pads
Ihigh   0 VDD_H pwl(0 1u 2u {HOLD_HIGH})
Xhigh   PADH0 PADH1 VDD_H 0 fit_fixture
Xpadsh  PADH0 PADH1 0 quiet_pads

* limits of the hold block alone, its gate held by a source
Vsrc    VDD_S 0 pwl(0 0 2u 4.6)
Xsrc    VDD_S 0 VDD_S 0 GATE_S nicrail_hold
Vgsrc   GATE_S 0 0.6
Vsnk    VDD_K 0 pwl(0 0 2u 3.6)
Xsnk    VDD_K 0 VDD_K 0 GATE_K nicrail_hold
Vgsnk   GATE_K 0 1.5
Vrel    VDD_R 0 pwl(0 0 2u 1.2)
Xrel    VDD_R 0 VDD_R 0 GATE_R nicrail_hold
Vgrel   GATE_R 0 1.0

* Miller capacitance, unbiased
Vmil    VDD_M 0 0
Xmil    VDD_M 0 VDD_M 0 GATE_M nicrail_hold
Vgmil   GATE_M 0 0 ac 1
"""

HOLD_CONTROL = """
tran 20n 40u 0 200n uic
meas tran rail_low avg v(vdd_l) from=35u to=40u
meas tran rail_high avg v(vdd_h) from=35u to=40u
meas tran gate_source avg i(vgsrc) from=35u to=40u
meas tran gate_sink avg i(vgsnk) from=35u to=40u
meas tran gate_release avg i(vgrel) from=35u to=40u
let isrc = gate_source
let isnk = gate_release - gate_sink
let irel = -gate_release
echo "rail_low = $&rail_low"
echo "rail_high = $&rail_high"
echo "isrc = $&isrc"
echo "isnk = $&isnk"
echo "irel = $&irel"
""" + capacitance_control(cmiller="vmil")


def fit_hold(runner):
    text = runner.run("hold", HOLD_DECK, HOLD_CONTROL)
    vhold, gm = hold_line(HOLD_LOW, printed(text, "rail_low"), HOLD_HIGH, printed(text, "rail_high"))
    params = {"vhold": vhold, "gm": gm}
    for name in ("isrc", "isnk", "irel", "cmiller"):
        params[name] = printed(text, name)
    return params


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

ORDER = ["p_is", "p_n", "p_ik", "p_rs", "p_cj", "n_is", "n_n", "n_ik", "n_rs", "n_cj",
         "k", "vth", "lambda", "cgs", "cgd", "tau", "ftrip",
         "vhold", "gm", "isrc", "isnk", "irel", "cmiller"]


def write_params(path, params, corner):
    with open(path, "w") as handle:
        handle.write(f"* model parameters fitted at {corner}\n")
        for name in ORDER:
            handle.write(f".param {name:<8} = {params[name]:.6e}\n")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as error:
        print(f"fit: bad signoff environment: {error}", file=sys.stderr)
        return 1

    try:
        runner = Runner(folder, header, netlist)
        params = {}
        params.update(fit_steering(runner, thermal_voltage(temp)))
        params.update(fit_clamp(runner))
        params.update(fit_trigger(runner))
        params.update(fit_hold(runner))
        for name in ORDER:
            if not math.isfinite(params[name]):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    write_params(os.path.join(folder, "model_params.inc"), params, corner)
    for name in ORDER:
        print(f"fit_{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
