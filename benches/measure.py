# ---------------------------------------------------------------------------
# measure.py    waveform measurements for the nicrail benches
# ---------------------------------------------------------------------------
"""Measurements that ngspice's own meas cannot make."""

import math
import os
import sys

import numpy


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Return time and `columns` signals from an ngspice wrdata file.

    wrdata writes a time column ahead of every vector, so a file of n vectors
    holds 2 n numbers a row, and every time column must agree.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    time = data[:, 0]
    for column in range(1, columns):
        if not numpy.allclose(data[:, 2 * column], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: time columns disagree")
    return time, [data[:, 2 * column + 1] for column in range(columns)]


# ---------------------------------------------------------------------------
# Harmonic distortion
# ---------------------------------------------------------------------------

def coherent_spectrum(time, signal, frequency, harmonics=10):
    """Magnitude spectrum of a uniformly sampled signal over whole periods.

    The last whole number of periods in the record is taken, so a coherent
    rectangular-window FFT puts every harmonic on its own bin. Returns the
    bin frequencies in harmonic orders, up to `harmonics`, and their
    magnitudes relative to the fundamental.
    """
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    steps = numpy.diff(time)
    step = steps.mean()
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > 1e-6 * step:
        raise MeasureError("samples are not uniform in time")
    per_period = 1.0 / (frequency * step)
    if abs(per_period - round(per_period)) > 1e-3:
        raise MeasureError(f"a period is {per_period:.4f} samples, not a whole number")
    per_period = int(round(per_period))
    periods = (len(signal) - 1) // per_period
    if periods < 1 or per_period < 2 * (harmonics + 1):
        raise MeasureError("record too short for the harmonics asked")
    window = numpy.asarray(signal[-periods * per_period - 1:-1], dtype=float)
    spectrum = numpy.abs(numpy.fft.rfft(window - window.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the record")
    bins = periods * harmonics + 1
    return numpy.arange(bins) / periods, spectrum[:bins] / fundamental


def thd_dbc(time, signal, frequency, harmonics=10):
    """THD in dBc of a uniformly sampled signal over whole periods."""
    orders, levels = coherent_spectrum(time, signal, frequency, harmonics)
    periods = int(round(1.0 / orders[1]))
    power = sum(levels[periods * order] ** 2 for order in range(2, harmonics + 1))
    if power <= 0:
        return -math.inf
    return 10.0 * math.log10(power)


# ---------------------------------------------------------------------------
# Clamp gate rebounds
# ---------------------------------------------------------------------------

def gate_rebounds(gate, current, swing=0.3, min_current=10e-3):
    """Count rises of the gate by `swing` above its running minimum.

    The count starts after the gate's first peak, which is the running
    maximum once the gate has fallen `swing` below it. A rise counts only
    while the discharge current magnitude exceeds `min_current`; after each
    counted rise the search for the next peak starts again.
    """
    gate = numpy.asarray(gate, dtype=float)
    current = numpy.abs(numpy.asarray(current, dtype=float))
    if gate.shape != current.shape or gate.size == 0:
        raise MeasureError("gate and current must be equal, non-empty records")
    count = 0
    falling = False
    extreme = gate[0]
    for value, flowing in zip(gate, current > min_current):
        if not falling:
            extreme = max(extreme, value)
            if value < extreme - swing:
                falling = True
                extreme = value
        else:
            extreme = min(extreme, value)
            if value > extreme + swing:
                if flowing:
                    count += 1
                falling = False
                extreme = value
    return count


# ---------------------------------------------------------------------------
# Hold-phase ring
# ---------------------------------------------------------------------------

NO_HOLD_RING = 99.0


def hold_ring(time, rail, level=3.8, start=50e-9, swing=0.01):
    """Rail at the end of the record minus its lowest value after the hold phase begins.

    The hold phase begins where the rail first rises through `level` after
    `start`, which passes over the first phase of a zap. The climb itself
    is no dip, so the lowest value is taken from the first peak after that
    rise, the running maximum once the rail has fallen `swing` below it. A
    rail that never falls that far only climbs or stays level, and has no
    ring. A rail that never rises through `level` after `start` never
    reached the hold phase, and gets NO_HOLD_RING, which fails any limit.
    """
    time = numpy.asarray(time, dtype=float)
    rail = numpy.asarray(rail, dtype=float)
    if time.shape != rail.shape or time.size < 2:
        raise MeasureError("time and rail must be equal records of two samples or more")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must rise")
    late = numpy.nonzero(time >= start)[0]
    if late.size < 2:
        raise MeasureError(f"the record ends before {start:g} s")
    rising = [index for index in late[1:] if rail[index - 1] < level <= rail[index]]
    if not rising:
        return NO_HOLD_RING

    peak = rising[0]
    for index in range(rising[0], rail.size):
        if rail[index] > rail[peak]:
            peak = index
        elif rail[index] < rail[peak] - swing:
            return float(rail[-1] - rail[peak:].min())
    return 0.0


# ---------------------------------------------------------------------------
# Hold window
# ---------------------------------------------------------------------------

NO_HOLD_WINDOW = (-99.0, 99.0)


def hold_window(time, rail, low=3.8, high=4.6, start=50e-9):
    """Lowest and highest rail from its entry into the hold window to the end.

    The entry is the first sample at or after `start` that lies within
    `low` to `high`, from below or from above. Everything before it, the
    first phase of a zap and the climb or fall to the window, is passed
    over. A rail that never enters the window after `start` gets
    NO_HOLD_WINDOW, whose lowest and highest values lie outside any window
    that a rail can be given, so both ends of such a limit fail.
    """
    time = numpy.asarray(time, dtype=float)
    rail = numpy.asarray(rail, dtype=float)
    if time.shape != rail.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and rail must be equal records of two samples or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(rail))):
        raise MeasureError("a sample is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must rise")
    late = numpy.nonzero(time >= start)[0]
    if late.size < 2:
        raise MeasureError(f"the record ends before {start:g} s")

    inside = late[(rail[late] >= low) & (rail[late] <= high)]
    if inside.size == 0:
        return NO_HOLD_WINDOW
    held = rail[inside[0]:]
    return float(held.min()), float(held.max())


def main_report(function):
    """Run a post-script body and turn a measurement error into exit 1."""
    try:
        function()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
