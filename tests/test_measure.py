"""Tests of the channel measurements on synthetic CSA waveforms with known answers."""

import math

import numpy as np
import pytest

from tulpix import protocol
from tulpix.measure import (MeasurementError, count_edges, load_wrdata, rising_edges,
                            settling_time, step, worst)
from tulpix.sensor import PHOTON_CHARGE, Pulses

NS = 1e-9
C_F = 100e-15


def close(expected, rel=None, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which hides femtocoulombs."""
    return pytest.approx(expected, rel=rel, abs=abs)
TAU = 8 * NS
LATENCY = 25 * NS


def csa_waves(pulses, pumps, package, feedback=C_F, clip=None, stop=2400 * NS):
    """Ideal CSA output for an input pulse train and pumps at given times."""
    time = np.arange(0.0, stop, 0.25 * NS)
    current = pulses.current(time) + protocol.LEAKAGE
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))
    out = 0.5 + charge / feedback
    strobe = np.zeros_like(time)
    for when in pumps:
        settle = 1.0 - np.exp(-np.clip(time - when, 0.0, None) / TAU)
        out -= package / feedback * settle
        strobe[(time >= when) & (time < when + 10 * NS)] = 1.8
    resets = protocol.CALIBRATION_TRACKS["rst"]
    for (reset_start, _), (reset_end, _) in zip(resets[0::2], resets[1::2]):
        after = time >= reset_end
        level = np.interp(reset_end, time, out)
        out[after] -= level - 0.5
        out[(time >= reset_start) & (time < reset_end)] = 0.5
    if clip is not None:
        out = np.minimum(out, clip)
    return {"time": time, "out": out, "pump_strobe": strobe, "vth": np.full_like(time, 0.6)}


def calibration_case(package=20e-15, feedback=C_F, clip=None):
    pulses = protocol.calibration_pulses()
    pumps = [start + 50 * NS + LATENCY for start in protocol.PACKAGE_STARTS]
    return csa_waves(pulses, pumps, package, feedback, clip), pulses


# calibration

def test_calibration_recovers_gain_and_package():
    waves, pulses = calibration_case()
    gain, package, packages = protocol.calibrate(waves, pulses)
    assert gain == close(C_F, rel=2e-3)
    assert package == close(20e-15, rel=2e-3)
    assert len(packages) == 4


def test_calibration_follows_package_and_gain():
    waves, pulses = calibration_case(package=23.5e-15, feedback=112e-15)
    gain, package, _ = protocol.calibrate(waves, pulses)
    assert gain == close(112e-15, rel=2e-3)
    assert package == close(23.5e-15, rel=2e-3)


def test_clipped_calibration_step_is_refused():
    # a test charge of 25 fC drives the output into a clip at 0.72 V
    pulses = protocol.calibration_pulses()
    pulses.add_current(protocol.GAIN_TEST[0], protocol.GAIN_TEST[1], 0.3e-6)
    waves = csa_waves(pulses, [], 20e-15, clip=0.72)
    with pytest.raises(MeasurementError, match="left"):
        protocol.calibrate(waves, pulses)


def test_injection_without_its_pump_is_refused():
    pulses = protocol.calibration_pulses()
    pumps = [start + 50 * NS + LATENCY for start in protocol.PACKAGE_STARTS[:3]]
    waves = csa_waves(pulses, pumps, 20e-15)
    with pytest.raises(MeasurementError):
        protocol.calibrate(waves, pulses)


def test_gain_from_negative_step_is_refused():
    waves, pulses = calibration_case()
    waves["out"] = 1.1 - waves["out"]
    with pytest.raises(MeasurementError):
        protocol.calibrate(waves, pulses)


# frame

def frame_case(residual_fc, pumps=25, package=20e-15):
    """A frame whose injected charge is pumps packages plus a residual of either sign."""
    time = np.arange(0.0, protocol.FRAME_END + 20 * NS, 0.5 * NS)
    pulses = Pulses()
    total = pumps * package + residual_fc * 1e-15 - protocol.LEAKAGE * 5000 * NS
    pulses.add_current(protocol.BASELINE + 100 * NS, 4000 * NS, total / (4000 * NS))
    current = pulses.current(time) + protocol.LEAKAGE
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))
    charge -= np.interp(protocol.BASELINE, time, charge)
    strobe = np.zeros_like(time)
    starts = protocol.BASELINE + 200 * NS + 150 * NS * np.arange(pumps)
    removed = np.zeros_like(time)
    for when in starts:
        strobe[(time >= when) & (time < when + 10 * NS)] = 1.8
        removed += package * (time > when + 2 * NS)
    out = 0.5 + (charge - removed) / C_F
    return {"time": time, "out": out, "pump_strobe": strobe}, pulses


@pytest.mark.parametrize("residual_fc", [7.0, -7.0])
def test_frame_error_with_residuals_of_both_signs(residual_fc):
    waves, pulses = frame_case(residual_fc)
    error, pumps, counted, injected = protocol.frame_error(waves, pulses, C_F, 20e-15)
    assert pumps == 25
    assert injected == close(500e-15 + residual_fc * 1e-15, rel=1e-3)
    assert counted == close(injected, rel=1e-3)
    assert abs(error) < 0.1


def test_frame_error_sees_a_wrong_package():
    waves, pulses = frame_case(7.0)
    error, *_ = protocol.frame_error(waves, pulses, C_F, 21e-15)
    assert error == close(100 * 25e-15 / 507e-15, rel=0.01)


# edges and settling

def test_rising_edges_ignore_falling_edges():
    time = np.linspace(0.0, 100 * NS, 1001)
    values = np.where((time > 20 * NS) & (time < 60 * NS), 1.8, 0.0)
    edges = rising_edges(time, values, 0.9)
    assert len(edges) == 1
    assert edges[0] == close(20 * NS, abs=0.2 * NS)
    assert count_edges(time, 1.8 - values, 0.9, 0.0, 100 * NS) == 1
    assert rising_edges(time, 1.8 - values, 0.9)[0] == close(60 * NS, abs=0.2 * NS)


def test_settling_time_of_an_exponential():
    time = np.arange(0.0, 300 * NS, 0.1 * NS)
    values = 0.6 - 0.2 * (1 - np.exp(-np.clip(time - 10 * NS, 0, None) / TAU))
    settled = settling_time(time, values, 10 * NS, 2e-3, (200 * NS, 290 * NS))
    assert settled == close(TAU * math.log(100), abs=0.2 * NS)


def test_output_step_removes_leakage_drift():
    time = np.arange(0.0, 600 * NS, 0.5 * NS)
    values = 0.5 + 0.01e6 * time + 0.1 * (time > 275 * NS)
    assert step(time, values, (150 * NS, 240 * NS), (450 * NS, 600 * NS), 275 * NS) == \
        close(0.1, rel=1e-3)


@pytest.mark.parametrize("cycles", [[50e-9, 72e-9, 61e-9], [72e-9, 50e-9, 61e-9], [61e-9, 50e-9, 72e-9]])
def test_worst_cycle_in_any_order(cycles):
    assert worst(cycles) == 72e-9


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([50e-9, float("nan")])


def test_pump_cycles_pick_each_injection():
    pulses = protocol.cycle_pulses(C_F, 0.5, 0.6)
    time = np.arange(0.0, protocol.CYCLE_SLOTS[-1] + 301 * NS, 0.25 * NS)
    out = np.full_like(time, 0.5)
    taus = [TAU, 1.5 * TAU] * 5
    for slot, start, length, tau in zip(protocol.CYCLE_SLOTS, pulses.starts, pulses.lengths, taus):
        inside = (time >= slot) & (time < slot + 301 * NS)
        local = time[inside]
        current = pulses.current(local) + protocol.LEAKAGE
        charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(local))))
        level = 0.5 + (charge - np.interp(slot + 40 * NS, local, charge)) / C_F
        level[local < slot + 40 * NS] = 0.5
        crossing = local[np.argmax(level > 0.6)]
        level -= 0.2 * (1 - np.exp(-np.clip(local - crossing - LATENCY, 0.0, None) / tau))
        out[inside] = level
    waves = {"time": time, "out": out, "vth": np.full_like(time, 0.6)}
    cycles, after = protocol.pump_cycles(waves, pulses, 2e-3)
    expected = [LATENCY + tau * math.log(0.2 / 2e-3) for tau in taus]
    assert cycles == close(expected, abs=1.5 * NS)
    assert worst(cycles) == close(max(expected), abs=1.5 * NS)
    # 20 mV of overdrive at 2 mV/ns leaves about 10 ns of input current after the crossing
    assert after == close([10.5 * NS] * 10, abs=1.5 * NS)


def test_cycle_injection_follows_the_gain():
    small = protocol.cycle_pulses(86e-15, 0.5, 0.6)
    large = protocol.cycle_pulses(114e-15, 0.5, 0.6)
    assert small.charges[0] == close(86e-15 * 0.12, rel=1e-9)
    assert large.charges[0] == close(114e-15 * 0.12, rel=1e-9)
    with pytest.raises(MeasurementError):
        protocol.cycle_pulses(100e-15, 0.65, 0.6)


# ngspice output

def test_wrdata_is_read(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("0 0.5 0 0\n1e-9 0.6 1e-9 1.8\n2e-9 0.7 2e-9 0\n")
    waves = load_wrdata(path, ["out", "pump"])
    assert list(waves["out"]) == [0.5, 0.6, 0.7]
    assert list(waves["pump"]) == [0.0, 1.8, 0.0]


@pytest.mark.parametrize("text", ["", "0 0.5 0 0\n1e-9 garbled 1e-9 1.8\n", "0 0.5\n1e-9 0.6\n",
                                  "0 0.5 0 0\n1e-9 0.6 2e-9 1.8\n", "0 0.5 0 0\n1e-9 nan 1e-9 0\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.data"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        load_wrdata(path, ["out", "pump"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load_wrdata(tmp_path / "absent.data", ["out"])


# sensor

def test_pulse_charge_is_exact():
    pulses = Pulses()
    pulses.add_current(100 * NS, 50 * NS, 0.2e-6)
    assert pulses.charge(0.0, 1e-6) == close(10e-15, rel=1e-9)
    assert pulses.charge(0.0, 125 * NS) < 6e-15


def test_poisson_train_is_seeded_and_has_its_mean():
    first, second = Pulses(), Pulses()
    first.poisson(0.0, 50e-6, 1e-7, seed=3)
    second.poisson(0.0, 50e-6, 1e-7, seed=3)
    assert first.starts == second.starts
    expected = 1e-7 * 50e-6
    assert first.charge(0.0, 51e-6) == close(expected, rel=4 * math.sqrt(PHOTON_CHARGE / expected))
    assert PHOTON_CHARGE == close(1.08e-15, rel=0.01)


def test_sensor_file_is_a_current_out_of_the_input(tmp_path):
    pulses = Pulses()
    pulses.add_current(100 * NS, 50 * NS, 0.2e-6)
    path = tmp_path / "sensor.spice"
    pulses.write(path, 1e-9)
    lines = path.read_text().splitlines()
    assert lines[0] == "ileak in 0 1.000000e-09"
    assert lines[1] == "isignal in 0 pwl("
    points = [tuple(float(word) for word in line.split()[1:]) for line in lines[2:-1]]
    assert points[0] == (0.0, 0.0)
    assert max(current for _, current in points) == close(0.2e-6, rel=1e-9)
    Pulses().write(path, 1e-9)
    assert path.read_text().splitlines()[1] == "isignal in 0 0"


def test_serve_prints_figures_and_fails_on_a_refused_measurement(capsys):
    from tulpix.bench import serve

    assert serve("frame", lambda: {"charge_error_pct": 0.25, "pumps": 25}) == 0
    assert capsys.readouterr().out == "charge_error_pct = 0.25\npumps = 25\n"

    def refused():
        raise MeasurementError("output left 0.4 V to 0.7 V")

    assert serve("frame", refused) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "frame bench failed" in captured.err
