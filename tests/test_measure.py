# ---------------------------------------------------------------------------
# test_measure.py    tests of the bench measurement code
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def sine_record(harmonics_dbc, frequency=50e3, periods=3, per_period=1000, phases=None):
    time = numpy.arange(periods * per_period + 1) / (frequency * per_period)
    signal = 1.5 + 1.4 * numpy.sin(2 * math.pi * frequency * time)
    for order, level in harmonics_dbc.items():
        phase = 0.0 if phases is None else phases[order]
        amplitude = 1.4 * 10 ** (level / 20)
        signal += amplitude * numpy.sin(2 * math.pi * order * frequency * time + phase)
    return time, signal


def write_wrdata(path, time, *signals):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            fields = []
            for signal in signals:
                fields += [f"{moment:.15e}", f"{signal[index]:.15e}"]
            handle.write(" ".join(fields) + "\n")


# ---------------------------------------------------------------------------
# Harmonic distortion
# ---------------------------------------------------------------------------

def test_thd_of_two_known_harmonics():
    time, signal = sine_record({2: -60.0, 3: -70.0})
    expected = 10 * math.log10(10 ** -6 + 10 ** -7)
    assert measure.thd_dbc(time, signal, 50e3) == pytest.approx(expected, abs=0.01)


def test_thd_amplitude_not_power():
    # A harmonic at half the amplitude of another sits 6 dB lower.
    time, signal = sine_record({2: -66.02})
    assert measure.thd_dbc(time, signal, 50e3) == pytest.approx(-66.02, abs=0.01)


def test_thd_sign_and_phase():
    time, signal = sine_record({3: -85.0}, phases={3: 1.3})
    value = measure.thd_dbc(time, signal, 50e3)
    assert value == pytest.approx(-85.0, abs=0.01)
    assert value < 0


def test_thd_ignores_offset_and_settling_record():
    time, signal = sine_record({2: -75.0}, periods=4)
    signal[:500] += 0.2
    keep = time >= 20e-6 - 1e-12
    assert measure.thd_dbc(time[keep], signal[keep], 50e3) == pytest.approx(-75.0, abs=0.01)


def test_thd_pure_sine_is_far_down():
    time, signal = sine_record({})
    assert measure.thd_dbc(time, signal, 50e3) < -200


def test_thd_rejects_uneven_samples():
    time, signal = sine_record({2: -60.0})
    time = time.copy()
    time[10] += 1e-9
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(time, signal, 50e3)


def test_thd_rejects_fractional_period():
    time, signal = sine_record({2: -60.0})
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(time, signal, 51e3)


# ---------------------------------------------------------------------------
# Gate rebounds
# ---------------------------------------------------------------------------

def gate_record(points):
    """Piecewise-linear gate from (value) corners, 100 samples each leg."""
    gate = []
    for start, stop in zip(points[:-1], points[1:]):
        gate += list(numpy.linspace(start, stop, 100, endpoint=False))
    gate.append(points[-1])
    return numpy.array(gate)


def test_no_rebound_on_monotonic_release():
    gate = gate_record([0.0, 4.0, 3.0, 1.0, 0.0])
    assert measure.gate_rebounds(gate, numpy.ones_like(gate)) == 0


def test_one_rebound_counted():
    gate = gate_record([0.0, 4.0, 2.0, 2.5, 1.0])
    assert measure.gate_rebounds(gate, numpy.ones_like(gate)) == 1


def test_two_rebounds_counted():
    gate = gate_record([0.0, 4.0, 2.0, 2.5, 1.5, 2.0, 0.5])
    assert measure.gate_rebounds(gate, numpy.ones_like(gate)) == 2


def test_small_wiggle_is_not_a_rebound():
    gate = gate_record([0.0, 4.0, 2.0, 2.25, 1.0])
    assert measure.gate_rebounds(gate, numpy.ones_like(gate)) == 0


def test_rebound_without_current_is_not_counted():
    gate = gate_record([0.0, 4.0, 2.0, 2.5, 1.0])
    current = numpy.full_like(gate, 5e-3)
    assert measure.gate_rebounds(gate, current) == 0


def test_negative_discharge_current_counts():
    gate = gate_record([0.0, 4.0, 2.0, 2.5, 1.0])
    assert measure.gate_rebounds(gate, -numpy.ones_like(gate)) == 1


# ---------------------------------------------------------------------------
# Waveform files and post scripts
# ---------------------------------------------------------------------------

def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                          capture_output=True, text=True, env=environment)


def test_thd_post_reads_its_file(tmp_path):
    time, signal = sine_record({2: -80.0, 4: -90.0}, periods=3)
    write_wrdata(tmp_path / "thd_pad.txt", time, signal)
    result = run_post("thd.py", tmp_path)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(10 * math.log10(1e-8 + 1e-9), abs=0.01)


def test_thd_post_fails_without_file(tmp_path):
    result = run_post("thd.py", tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_thd_post_fails_on_garbled_file(tmp_path):
    with open(os.path.join(CASES, "garbled_wrdata.txt")) as source:
        (tmp_path / "thd_pad.txt").write_text(source.read())
    result = run_post("thd.py", tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def zap_record(rail_corners, step=1e-9):
    """Time and a piecewise-linear rail from (time, value) corners, 1 ns a sample."""
    times, values = zip(*rail_corners)
    time = numpy.arange(0.0, times[-1] + step / 2, step)
    rail = numpy.interp(time, times, values)
    return time, rail


def test_zap_readout_counts_and_rings(tmp_path):
    gate = gate_record([0.0, 4.0, 2.0, 2.5, 1.0])
    time = numpy.arange(gate.size) * 1e-9
    write_wrdata(tmp_path / "zap_gate.txt", time, gate, numpy.ones_like(gate))
    rail = numpy.interp(time, [0, 60e-9, 200e-9, 300e-9, time[-1]], [2.0, 2.0, 4.6, 3.9, 4.2])
    write_wrdata(tmp_path / "zap_wave.txt", time, rail, rail + 1.0, gate)
    result = run_post("zap_readout.py", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert lines[0] == "gate_rebounds = 1"
    assert lines[1] == "rail_hold_ring_v = 0.3000"
    # enters the window at 157 ns, on the first sample over 3.8 V
    assert lines[2] == "rail_hold_window_v = 3.8014"
    assert lines[3] == "rail_hold_window_v = 4.6000"
    assert len(lines) == 4


def test_zap_readout_fails_on_short_row(tmp_path):
    (tmp_path / "zap_gate.txt").write_text("0 1 0 1\n1e-9 2 1e-9\n")
    result = run_post("zap_readout.py", tmp_path)
    assert result.returncode != 0
    assert "gate_rebounds" not in result.stdout


def test_zap_readout_fails_without_wave_file(tmp_path):
    gate = gate_record([0.0, 4.0, 2.0, 2.5, 1.0])
    time = numpy.arange(gate.size) * 1e-9
    write_wrdata(tmp_path / "zap_gate.txt", time, gate, numpy.ones_like(gate))
    result = run_post("zap_readout.py", tmp_path)
    assert result.returncode != 0
    assert "rail_hold_ring_v" not in result.stdout
    assert "rail_hold_window_v" not in result.stdout


# ---------------------------------------------------------------------------
# Hold-phase ring
# ---------------------------------------------------------------------------

def test_ring_is_end_minus_lowest_after_the_rise():
    # rises through 3.8 V at 150 ns, overshoots, dips to 3.9 V, ends at 4.2 V
    time, rail = zap_record([(0, 2.0), (60e-9, 2.0), (200e-9, 4.6), (300e-9, 3.9), (2e-6, 4.2)])
    assert measure.hold_ring(time, rail) == pytest.approx(0.3, abs=1e-9)


def test_ring_ignores_the_first_phase():
    # a 4.5 V first peak and its fall to 1.0 V before 50 ns do not count
    time, rail = zap_record([(0, 0.0), (10e-9, 4.5), (40e-9, 1.0), (60e-9, 2.0),
                             (200e-9, 4.3), (2e-6, 4.2)])
    assert measure.hold_ring(time, rail) == pytest.approx(0.0, abs=1e-9)


def test_ring_of_a_rail_that_settles_from_below_is_zero():
    time, rail = zap_record([(0, 2.0), (100e-9, 3.0), (1e-6, 4.0), (2e-6, 4.2)])
    assert measure.hold_ring(time, rail) == pytest.approx(0.0, abs=1e-9)


def test_ring_sign_follows_the_end_value():
    # the ring counts up from the dip to the end value, and is zero when the end is the lowest
    time, rail = zap_record([(0, 2.0), (60e-9, 2.0), (200e-9, 4.6), (300e-9, 3.7), (2e-6, 4.25)])
    assert measure.hold_ring(time, rail) == pytest.approx(0.55, abs=1e-9)
    time, rail = zap_record([(0, 2.0), (60e-9, 2.0), (200e-9, 4.6), (300e-9, 4.4), (2e-6, 4.25)])
    assert measure.hold_ring(time, rail) == pytest.approx(0.0, abs=1e-9)


def test_ring_takes_the_first_rise():
    # two rises through 3.8 V: the dip between them counts
    time, rail = zap_record([(0, 2.0), (60e-9, 2.0), (200e-9, 4.4), (300e-9, 3.5),
                             (400e-9, 4.3), (2e-6, 4.2)])
    assert measure.hold_ring(time, rail) == pytest.approx(0.7, abs=1e-9)


def test_ring_without_a_hold_phase_fails():
    time, rail = zap_record([(0, 2.0), (60e-9, 2.0), (2e-6, 3.5)])
    assert measure.hold_ring(time, rail) == measure.NO_HOLD_RING
    assert measure.hold_ring(time, rail) > 0.15


def test_ring_rejects_bad_records():
    time, rail = zap_record([(0, 2.0), (2e-6, 4.2)])
    with pytest.raises(measure.MeasureError):
        measure.hold_ring(time[:-1], rail)
    with pytest.raises(measure.MeasureError):
        measure.hold_ring(time[::-1], rail)
    with pytest.raises(measure.MeasureError):
        measure.hold_ring(time[:40], rail[:40])


# ---------------------------------------------------------------------------
# Hold window
# ---------------------------------------------------------------------------

def test_window_is_lowest_and_highest_after_the_entry():
    # a first phase through the window before 50 ns, a climb to 3.79 V,
    # entry at 4.0 V on 150 ns, peak 4.45 V, dip 3.95 V, end 4.2 V
    time, rail = zap_record([(0, 0.0), (10e-9, 5.0), (40e-9, 1.0), (60e-9, 2.0),
                             (149e-9, 3.79), (150e-9, 4.0), (300e-9, 4.45),
                             (600e-9, 3.95), (2e-6, 4.2)])
    lowest, highest = measure.hold_window(time, rail)
    assert lowest == pytest.approx(3.95, abs=1e-9)
    assert highest == pytest.approx(4.45, abs=1e-9)


def test_window_entry_on_the_limit_counts():
    time = numpy.arange(8) * 20e-9
    rail = numpy.array([1.0, 2.0, 3.0, 3.79, 3.8, 4.1, 4.3, 4.2])
    assert measure.hold_window(time, rail) == (3.8, 4.3)
    rail = numpy.array([1.0, 5.0, 4.9, 4.61, 4.6, 4.1, 4.3, 4.2])
    assert measure.hold_window(time, rail) == (4.1, 4.6)


def test_window_keeps_a_sag_below_the_window():
    # enters, sags to 3.6 V, comes back to 4.2 V
    time, rail = zap_record([(0, 2.0), (60e-9, 2.0), (200e-9, 4.3), (300e-9, 4.1),
                             (2.2e-6, 3.6), (5e-6, 4.2)])
    lowest, highest = measure.hold_window(time, rail)
    assert lowest == pytest.approx(3.6, abs=1e-9)
    assert highest == pytest.approx(4.3, abs=1e-9)


def test_window_keeps_a_rebound_above_the_window():
    # enters, settles at 4.1 V, rebounds to 4.75 V, ends at 4.2 V
    time, rail = zap_record([(0, 2.0), (60e-9, 2.0), (199e-9, 3.79), (200e-9, 4.1), (1e-6, 4.1),
                             (1.2e-6, 4.75), (2e-6, 4.2)])
    lowest, highest = measure.hold_window(time, rail)
    assert lowest == pytest.approx(4.1, abs=1e-9)
    assert highest == pytest.approx(4.75, abs=1e-9)


def test_window_entered_from_above():
    # 5.0 V at 60 ns, falling 15 mV a sample, first inside at 4.595 V on 87 ns,
    # then 4.25 V, a dip to 4.1 V and 4.3 V at the end
    time, rail = zap_record([(0, 2.0), (50e-9, 5.0), (60e-9, 5.0), (110e-9, 4.25),
                             (1e-6, 4.25), (1.5e-6, 4.1), (2e-6, 4.3)])
    lowest, highest = measure.hold_window(time, rail)
    assert lowest == pytest.approx(4.1, abs=1e-9)
    assert highest == pytest.approx(4.595, abs=1e-9)


def test_window_takes_the_deeper_dip_and_higher_peak_in_either_order():
    first = [(0, 2.0), (60e-9, 2.0), (199e-9, 3.79), (200e-9, 4.2)]
    for dips, peaks in (((3.9, 4.0), (4.5, 4.4)), ((4.0, 3.9), (4.4, 4.5))):
        time, rail = zap_record(first + [(300e-9, peaks[0]), (400e-9, dips[0]),
                                         (500e-9, peaks[1]), (600e-9, dips[1]), (1e-6, 4.2)])
        assert measure.hold_window(time, rail) == pytest.approx((3.9, 4.5), abs=1e-9)


def test_window_without_an_entry_fails():
    # under the window after 50 ns, and over it, though inside before 50 ns
    for corners in ([(0, 2.0), (60e-9, 2.0), (2e-6, 3.7)],
                    [(0, 0.0), (20e-9, 4.2), (50e-9, 4.8), (2e-6, 4.9)]):
        time, rail = zap_record(corners)
        lowest, highest = measure.hold_window(time, rail)
        assert (lowest, highest) == measure.NO_HOLD_WINDOW
        assert lowest < 3.8 and highest > 4.6


def test_window_rejects_bad_records():
    time, rail = zap_record([(0, 2.0), (2e-6, 4.2)])
    with pytest.raises(measure.MeasureError):
        measure.hold_window(time[:-1], rail)
    with pytest.raises(measure.MeasureError):
        measure.hold_window(time[::-1], rail)
    repeated = time.copy()
    repeated[100] = repeated[99]
    with pytest.raises(measure.MeasureError):
        measure.hold_window(repeated, rail)
    with pytest.raises(measure.MeasureError):
        measure.hold_window(time[:40], rail[:40])


def test_zap_readout_without_a_hold_window(tmp_path):
    gate = gate_record([0.0, 4.0, 2.0, 1.0, 0.0])
    time = numpy.arange(gate.size) * 1e-9
    write_wrdata(tmp_path / "zap_gate.txt", time, gate, numpy.ones_like(gate))
    rail = numpy.interp(time, [0, 60e-9, time[-1]], [2.0, 2.0, 3.5])
    write_wrdata(tmp_path / "zap_wave.txt", time, rail, rail + 1.0, gate)
    result = run_post("zap_readout.py", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert lines[2:] == ["rail_hold_window_v = -99.0000", "rail_hold_window_v = 99.0000"]


def write_zap_gate(folder):
    gate = gate_record([0.0, 4.0, 2.0, 1.0, 0.0])
    time = numpy.arange(gate.size) * 1e-9
    write_wrdata(folder / "zap_gate.txt", time, gate, numpy.ones_like(gate))


def test_zap_readout_window_fails_on_a_garbled_wave(tmp_path):
    write_zap_gate(tmp_path)
    time, rail = zap_record([(0, 2.0), (60e-9, 2.0), (200e-9, 4.2), (400e-9, 4.2)])
    write_wrdata(tmp_path / "zap_wave.txt", time, rail, rail, rail)
    lines = (tmp_path / "zap_wave.txt").read_text().splitlines()
    lines[250] = lines[250].replace("e-07", "e-0x", 1)
    (tmp_path / "zap_wave.txt").write_text("\n".join(lines) + "\n")
    result = run_post("zap_readout.py", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "rail_hold_window_v" not in result.stdout


def test_zap_readout_window_fails_on_a_short_wave(tmp_path):
    # the run stopped at 40 ns, before the hold phase
    write_zap_gate(tmp_path)
    time, rail = zap_record([(0, 0.0), (10e-9, 5.0), (40e-9, 4.2)])
    write_wrdata(tmp_path / "zap_wave.txt", time, rail, rail, rail)
    result = run_post("zap_readout.py", tmp_path)
    assert result.returncode != 0
    assert "ends before" in result.stderr
    assert "rail_hold_window_v" not in result.stdout

    # a single row
    write_wrdata(tmp_path / "zap_wave.txt", time[:1], rail[:1], rail[:1], rail[:1])
    result = run_post("zap_readout.py", tmp_path)
    assert result.returncode != 0
    assert "fewer than two samples" in result.stderr
    assert "rail_hold_window_v" not in result.stdout


def test_read_wrdata_rejects_a_garbled_line():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"), 1)


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "zap_wave.txt"), 3)


def test_read_wrdata_rejects_disagreeing_time(tmp_path):
    (tmp_path / "wave.txt").write_text("0 1 0 2\n1e-9 1 2e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "wave.txt"), 2)


def test_read_wrdata_rejects_words(tmp_path):
    (tmp_path / "wave.txt").write_text("0 1.5\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "wave.txt"), 1)


# ---------------------------------------------------------------------------
# HBM network into a short
# ---------------------------------------------------------------------------

def test_hbm_into_short(tmp_path):
    # JS-001 figures at 2 kV: 1.33 A peak, 5 ns 10 to 90% rise, 150 ns decay.
    deck = tmp_path / "hbm_short.sp"
    with open(os.path.join(CASES, "hbm_short.sp")) as source:
        text = source.read().replace("../../benches/hbm.inc", os.path.join(ROOT, "benches", "hbm.inc"))
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    time, (current,) = measure.read_wrdata(str(tmp_path / "hbm_short.txt"), 1)
    peak = current.max()
    at_peak = time[current.argmax()]
    rise = time[numpy.argmax(current >= 0.9 * peak)] - time[numpy.argmax(current >= 0.1 * peak)]
    after = time > at_peak
    decay = time[after][numpy.argmax(current[after] <= peak / math.e)] - at_peak
    assert peak == pytest.approx(1.33, rel=0.10)
    assert rise == pytest.approx(5e-9, rel=0.10)
    assert decay == pytest.approx(150e-9, rel=0.10)
