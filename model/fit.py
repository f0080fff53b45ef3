# ---------------------------------------------------------------------------
# fit.py    behavioural model parameters from the block circuits
# ---------------------------------------------------------------------------
"""Model parameters from the block testbenches at one corner.

Runs as part of the model_check command bench, or alone with the same
environment. Each block testbench runs in a folder of its own under
$SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the fitted values
go to model_params.inc there as .param lines.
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

LEAF_CELLS = ["nicrail_steer", "nicrail_clamp", "nicrail_trigger", "nicrail_hold"]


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


def hold_output(error, i0, ve, isrc, isnk):
    """Output of the hold model at a rail error from vhold, as in nicrail.va."""
    error = numpy.asarray(error, dtype=float)
    x = error / ve + math.asinh(i0 * (isnk - isrc) / (2.0 * isrc * isnk))
    source = 0.5 * isrc * (1.0 + numpy.tanh(0.5 * (x - math.log(isrc / i0))))
    sink = 0.5 * isnk * (1.0 + numpy.tanh(0.5 * (-x - math.log(isnk / i0))))
    return source - sink


def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian."""
    point = numpy.asarray(start, dtype=float)
    error = residual(point)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = numpy.empty((error.size, point.size))
        for index in range(point.size):
            step = 1e-6 * max(abs(point[index]), 1e-3)
            moved = point.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while damping < 1e12:
            shift = numpy.linalg.lstsq(normal + damping * numpy.diag(numpy.diag(normal)),
                                       -gradient, rcond=None)[0]
            trial = point + shift
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if numpy.isfinite(trial_cost) and trial_cost < cost:
                break
            damping *= 4.0
        else:
            break
        improvement = cost - trial_cost
        point, error, cost = trial, trial_error, trial_cost
        damping /= 3.0
        if improvement <= 1e-12 * max(cost, 1e-30):
            break
    return point, cost


def fit_expansive(rail, output, flag, flag_up, tolerance=0.05):
    """i0, ve, isrc and isnk of the hold output against a falling rail.

    Only the part of the sweep with the flag up counts, because the
    release sink adds to the output while the flag is down. The centre of
    the law is fitted with the rest and then dropped, since the model
    takes its level from the closed loop. The fit fails if its rms error
    exceeds `tolerance` of the output's span.
    """
    rail = numpy.asarray(rail, dtype=float)
    output = numpy.asarray(output, dtype=float)
    up = numpy.asarray(flag, dtype=float) >= flag_up
    if not (numpy.all(numpy.isfinite(rail)) and numpy.all(numpy.isfinite(output))):
        raise MeasureError("a hold output sample is not finite")
    if numpy.count_nonzero(up) < 20:
        raise MeasureError("the release flag is not up in the sweep")
    rail, output = rail[up], output[up]
    source, sink = float(numpy.max(output)), float(-numpy.min(output))
    if source <= 0 or sink <= 0:
        raise MeasureError("the hold output does not both source and sink")
    scale = source + sink

    order = numpy.argsort(output)
    centre = float(numpy.interp(0.0, output[order], rail[order]))
    if numpy.polyfit(rail, output, 1)[0] <= 0:
        raise MeasureError("the hold output does not rise with the rail")

    # centre, then the logarithms of i0, ve, isrc and isnk
    def residual(point):
        values = numpy.exp(point[1:])
        return (hold_output(rail - point[0], *values) - output) / scale

    start = [centre, math.log(0.5 * min(source, sink)), math.log(0.05),
             math.log(source), math.log(1.2 * sink)]
    point, cost = least_squares(residual, start)
    if not numpy.all(numpy.isfinite(point)):
        raise MeasureError("the hold output fit did not converge")
    rms = math.sqrt(cost / rail.size)
    if rms > tolerance:
        raise MeasureError(f"the hold output law misses the sweep by {rms:.1%} rms of its span")
    i0, ve, isrc, isnk = (float(value) for value in numpy.exp(point[1:]))
    return i0, ve, isrc, isnk


def falling_level(time, rail, flag, after):
    """Rail where the flag first falls under half the rail after `after`."""
    rail = numpy.asarray(rail, dtype=float)
    when = first_crossing(time, numpy.asarray(flag, dtype=float) - 0.5 * rail, 0.0,
                          after=after, rising=False)
    return float(numpy.interp(when, time, rail))


# ---------------------------------------------------------------------------
# Testbench runs
# ---------------------------------------------------------------------------

LEAF_INCLUDE = re.compile(r"^\s*\.include\s+\S*circuits/(\w+)\.sp\s*$", re.IGNORECASE)


def netlist_cells(netlist):
    """Subcircuit names that a netlist defines, in lower case."""
    names = set()
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return names


def bench_body(path, cells):
    """A testbench deck without its title and its includes of leaf cells.

    The leaf cells come from the sign-off netlist, so a schematic copy of
    one would replace the extracted cell. Every other include stays, and
    ngspice finds it on the source path that signoff sets.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines(keepends=True)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    body = []
    for line in lines[1:]:
        match = LEAF_INCLUDE.match(line)
        if match and match.group(1).lower() in LEAF_CELLS:
            if match.group(1).lower() not in cells:
                raise MeasureError(f"{match.group(1)} is not in the sign-off netlist")
            continue
        body.append(line)
    return "".join(body)


class Runner:
    """Runs block testbenches, one folder each, and fails on any ngspice error."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cells = netlist_cells(netlist)

    def bench(self, name, replace=()):
        path = os.path.join(ROOT, "benches", f"{name}.sp")
        body = bench_body(path, self.cells)
        for old, new in replace:
            if old not in body:
                raise MeasureError(f"{name}: '{old}' is not in {path}")
            body = body.replace(old, new)
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"* {name} for the model fit\n.include {self.header}\n.include {self.netlist}\n")
            handle.write(body)
        log = os.path.join(folder, f"{name}.log")
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise MeasureError(f"{name}: ngspice failed, see {log}")
        return Run(folder, text)


class Run:
    def __init__(self, folder, text):
        self.folder = folder
        self.text = text

    def value(self, name):
        return printed(self.text, name)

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


def temperature_tag(temp_c):
    """Tag of the steer_vf forward sweep at this temperature."""
    tags = {-40: "m40", 27: "27", 125: "125"}
    rounded = round(temp_c)
    if abs(temp_c - rounded) > 1e-6 or rounded not in tags:
        raise MeasureError(f"steer_vf has no forward sweep at {temp_c:g} C")
    return tags[rounded]


# ---------------------------------------------------------------------------
# Steering, from steer_vf
# ---------------------------------------------------------------------------

def fit_steering(runner, temp_c):
    run = runner.bench("steer_vf")
    vt = thermal_voltage(temp_c)
    tag = temperature_tag(temp_c)
    params = {}

    # pad to VDD
    voltage, (current,) = run.wave("steer_low_p.txt", 1)
    sweep, (pad,) = run.wave(f"steer_high_p_{tag}.txt", 1)
    params.update(junction_params("p", voltage, current, sweep, pad, vt))

    # VSS to pad
    _, (current, drop) = run.wave("steer_low_n.txt", 2)
    sweep, (pad,) = run.wave(f"steer_high_n_{tag}.txt", 1)
    params.update(junction_params("n", drop, current, -sweep, pad, vt))

    # junction capacitance at mid supply
    params["p_cj"] = run.value("pmos_cap_pf") * 1e-12
    params["n_cj"] = run.value("nmos_cap_pf") * 1e-12
    return params


def junction_params(prefix, low_voltage, low_current, high_current, high_voltage, vt,
                    window=(10e-9, 10e-6)):
    saturation, ideality = fit_exponential(low_voltage, low_current, vt, *window)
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
# Clamp, from clamp_iv
# ---------------------------------------------------------------------------

# The output slope is read from 1.8 to 3.0 V only, because above about
# 3.3 V the kit's impact ionisation lifts the current steeply, which a
# square law cannot follow.
CLAMP_SATURATED  = 1.8
CLAMP_IONISATION = 3.0


def fit_clamp(runner, temp_c):
    run = runner.bench("clamp_iv")
    current, (voltage,) = run.wave("clamp_diode.txt", 1)
    drain, (output,) = run.wave("clamp_out.txt", 1)
    modulation = fit_lambda(drain, output, CLAMP_SATURATED, CLAMP_IONISATION)
    k, vth = fit_square_law(voltage, current, modulation)

    # drain junction to the substrate
    # Its diode law is read from 10 uA to 1 mA, because under 10 uA the
    # large junction shows an ideality near 2.
    _, (low_current, low_drop) = run.wave("clamp_junction_low.txt", 2)
    sweep, (high_drop,) = run.wave("clamp_junction_high.txt", 1)
    junction = junction_params("d", low_drop, low_current, sweep, high_drop, thermal_voltage(temp_c),
                               window=(10e-6, 1e-3))

    # gate at 0, drain at the supply
    # The gate-to-bulk part sits on VSS with the source, so it goes to cgs.
    gate_cap = run.value("gate_cap_pf") * 1e-12
    drain_cap = run.value("gate_drain_cap_pf") * 1e-12
    if drain_cap >= gate_cap:
        raise MeasureError("the gate-drain capacitance is not under the gate capacitance")
    return dict(junction, k=k, vth=vth, cgs=gate_cap - drain_cap, cgd=drain_cap,
                **{"lambda": modulation})


# ---------------------------------------------------------------------------
# Trigger, from trigger_ontime
# ---------------------------------------------------------------------------

GATE_LOW  = 0.1
GATE_HIGH = 0.8


def fit_driver(time, rail, gate, total_cap, coupling_cap):
    """Square law of the pull-up from the gate's climb on a rising rail.

    The driver current is the gate charge rate less what the rail couples
    in through the gate-drain and Miller capacitances. The root of that
    current is fitted against the rail while the gate climbs from
    GATE_LOW to GATE_HIGH, for kdrv and vtdrv of kdrv (rail - vtdrv)^2.
    Samples under 5% of the largest current are left out, because the
    coupled part can lift the gate before the driver conducts.
    """
    time = numpy.asarray(time, dtype=float)
    rail = numpy.asarray(rail, dtype=float)
    gate = numpy.asarray(gate, dtype=float)
    start = first_crossing(time, gate, GATE_LOW)
    stop = first_crossing(time, gate, GATE_HIGH, after=start)
    current = total_cap * numpy.gradient(gate, time) - coupling_cap * numpy.gradient(rail, time)
    climb = (time >= start) & (time <= stop)
    if not numpy.any(climb) or numpy.max(current[climb]) <= 0:
        raise MeasureError("no driver current while the gate climbs")
    window = climb & (current > 0.05 * numpy.max(current[climb]))
    if numpy.count_nonzero(window) < 10:
        raise MeasureError("fewer than 10 driver samples while the gate climbs")
    slope, intercept = numpy.polyfit(rail[window], numpy.sqrt(current[window]), 1)
    if slope <= 0:
        raise MeasureError("the driver current does not rise with the rail")
    return slope ** 2, -intercept / slope


def fit_trigger(runner, total_cap, coupling_cap):
    run = runner.bench("trigger_ontime")
    time, (rail, detector, stage2, _) = run.wave("trigger_step.txt", 4)

    # release where the predriver crosses half the rail
    release = first_crossing(time, stage2 - rail / 2, 0.0, after=2e-9)
    tau = fit_rc(time, rail, detector, 5e-9, 0.8 * release)
    at_release = numpy.interp(release, time, (rail - detector) / numpy.maximum(rail, 1e-3))

    # pull-up on the zap-like rise
    time, (rail, gate) = run.wave("trigger_rise.txt", 2)
    kdrv, vtdrv = fit_driver(time, rail, gate, total_cap, coupling_cap)
    return {"tau": tau, "ftrip": float(at_release), "kdrv": kdrv, "vtdrv": vtdrv}


# ---------------------------------------------------------------------------
# Hold, from hold_line
# ---------------------------------------------------------------------------

# The flag must be up while the output law is read, and down while the
# release sink is. CLIMB is the rail slope of the flag case in hold_line.
FLAG_UP   = 2.0
FLAG_DOWN = 0.5
SWEEP     = (8e-6, 38e-6)
CLIMB     = 10e6


def fit_hold(runner):
    run = runner.bench("hold_line")
    time, (rail, output, flag) = run.wave("hold_output.txt", 3)
    sweep = (time >= SWEEP[0]) & (time <= SWEEP[1])
    i0, ve, isrc, isnk = fit_expansive(rail[sweep], output[sweep], flag[sweep], FLAG_UP)

    # The loop holds the rail where its output is zero at any clamp
    # current, so the level is the rail at 1 mA.
    vhold = run.value("rail_1ma_v")
    params = {"vhold": vhold, "i0": i0, "ve": ve, "isrc": isrc, "isnk": isnk,
              "cmiller": run.value("miller_cap_pf") * 1e-12}

    # The release reading holds the proportional sink as well, so the
    # model's own sink at that rail is taken off.
    if run.value("release_flag_v") > FLAG_DOWN:
        raise MeasureError("the release flag is up while the release sink is read")
    release_rail = run.value("release_rail_v") - vhold
    params["irel"] = (run.value("release_limit_ua") * 1e-6
                      + float(hold_output(release_rail, i0, ve, isrc, isnk)))
    if params["irel"] <= 0 or params["cmiller"] <= 0:
        raise MeasureError("the release sink or the Miller capacitance is not positive")

    # A first-order flag rises from 10 to 90 % in ln 9 of its time
    # constant and crosses half way ln 2 after its target.
    rise = run.value("flag_rise_ns") * 1e-9
    flag_rail = run.value("flag_rail_v")
    if rise <= 0 or flag_rail <= 0:
        raise MeasureError("the release flag does not rise on the climb")
    params["tflag"] = rise / math.log(9.0)
    params["vflag"] = flag_rail - CLIMB * math.log(2.0) * params["tflag"]
    params["vfall"] = falling_level(time[sweep], rail[sweep], flag[sweep], SWEEP[0])
    if not params["vfall"] < params["vflag"]:
        raise MeasureError("the release flag falls above the rail where it rises")
    return params


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# model parameter names as nicrail_model.sp takes them
NAMES = {
    "p_is": "steer_p_is", "p_n": "steer_p_n", "p_ik": "steer_p_ik", "p_rs": "steer_p_rs",
    "p_cj": "steer_p_cj", "n_is": "steer_n_is", "n_n": "steer_n_n", "n_ik": "steer_n_ik",
    "n_rs": "steer_n_rs", "n_cj": "steer_n_cj",
    "k": "clamp_k", "vth": "clamp_vth", "lambda": "clamp_lambda", "cgs": "clamp_cgs",
    "cgd": "clamp_cgd", "d_is": "clamp_d_is", "d_n": "clamp_d_n", "d_ik": "clamp_d_ik",
    "d_rs": "clamp_d_rs",
    "tau": "trigger_tau", "ftrip": "trigger_ftrip", "kdrv": "trigger_kdrv",
    "vtdrv": "trigger_vtdrv",
    "vhold": "hold_vhold", "i0": "hold_i0", "ve": "hold_ve", "isrc": "hold_isrc",
    "isnk": "hold_isnk", "irel": "hold_irel", "cmiller": "hold_cmiller",
    "vflag": "hold_vflag", "vfall": "hold_vfall", "tflag": "hold_tflag",
}

# Shape parameters that no testbench sets: the clamp's weak-inversion
# slope, the trigger's trip width and the driver's triode drop.
HAND_SET = {"clamp_nsub": 1.4, "trigger_wtrip": 0.1, "trigger_vdrv": 0.25}


def fit_all(runner, temp_c):
    params = {}
    params.update(fit_steering(runner, temp_c))
    params.update(fit_clamp(runner, temp_c))
    params.update(fit_hold(runner))
    coupling = params["cgd"] + params["cmiller"]
    params.update(fit_trigger(runner, params["cgs"] + coupling, coupling))
    for name in NAMES:
        if name not in params:
            raise MeasureError(f"{name} was not fitted")
        if not math.isfinite(params[name]):
            raise MeasureError(f"{name} is not finite")
    return params


def write_params(path, params, corner):
    with open(path, "w") as handle:
        handle.write(f"* model parameters fitted at {corner} by model/fit.py\n")
        for name, card in NAMES.items():
            handle.write(f".param {card:<14} = {params[name]:.6e}\n")
        for card, value in HAND_SET.items():
            handle.write(f".param {card:<14} = {value:.6e}\n")


def environment():
    """Run folder, header, netlist, temperature and corner from signoff."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]),
                os.environ.get("SIGNOFF_CORNER", ""))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"bad signoff environment: {error}") from None


def fit_corner():
    """Fit at the signoff corner and write model_params.inc.

    Returns the runner, for more testbenches on the same netlist, the
    path of the parameter file and the fitted values.
    """
    folder, header, netlist, temp_c, corner = environment()
    runner = Runner(folder, header, netlist)
    params = fit_all(runner, temp_c)
    path = os.path.join(folder, "model_params.inc")
    write_params(path, params, corner)
    return runner, path, params


def print_params(params):
    for name in NAMES:
        print(f"fit_{name} = {params[name]:.6g}")


def main():
    try:
        _, _, params = fit_corner()
    except MeasureError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print_params(params)
    return 0


if __name__ == "__main__":
    sys.exit(main())
