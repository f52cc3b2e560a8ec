"""Tests of the model's parameter measurement, its files and its output."""

import numpy as np
import pytest

from tulpix import model
from tulpix.measure import MeasurementError, falling_edges, one_pole_step
from tulpix.sensor import Pulses

NS = 1e-9


def exponential_step(delay, tau, size, edge=100 * NS):
    time = np.arange(0.0, 300 * NS, 0.05 * NS)
    values = 0.8 - size + size * np.where(time < edge + delay, 1.0,
                                          np.exp(-(time - edge - delay) / tau))
    return time, values


@pytest.mark.parametrize("size", [0.2, -0.2])
def test_one_pole_step_reads_delay_and_time_constant(size):
    time, values = exponential_step(3 * NS, 6 * NS, size)
    delay, tau = one_pole_step(time, values, 100 * NS, (70 * NS, 98 * NS), (200 * NS, 290 * NS))
    assert delay == pytest.approx(3 * NS, abs=0.05 * NS)
    assert tau == pytest.approx(6 * NS, rel=0.01)


def test_one_pole_step_tells_delay_from_time_constant():
    time, values = exponential_step(8 * NS, 3 * NS, 0.2)
    delay, tau = one_pole_step(time, values, 100 * NS, (70 * NS, 98 * NS), (200 * NS, 290 * NS))
    assert delay == pytest.approx(8 * NS, abs=0.05 * NS)
    assert tau == pytest.approx(3 * NS, rel=0.01)


def test_one_pole_step_refuses_a_flat_output():
    time = np.arange(0.0, 300 * NS, 0.1 * NS)
    with pytest.raises(MeasurementError):
        one_pole_step(time, np.full_like(time, 0.7), 100 * NS, (70 * NS, 98 * NS),
                      (200 * NS, 290 * NS))


def test_falling_edges_finds_only_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert falling_edges(time, values, 0.5) == pytest.approx([1.5, 3.5])


def printed(samples, count="42"):
    lines = [f"sample {time / NS:.4f} {value:.6f}" for time, value in samples]
    lines += ["peak = 0.912000", "strobes = 43", f"count = {count}", "overflow = 0",
              "overrange = 1"]
    return "\n".join(lines) + "\n"


def test_parse_run_reads_samples_and_latch():
    samples = [(1000 * NS, 0.61), (6000 * NS, 0.83)]
    values, figures = model.parse_run(printed(samples), [time for time, _ in samples])
    assert values == pytest.approx([0.61, 0.83])
    assert figures == {"strobes": 43, "count": 42, "overflow": 0, "overrange": 1,
                       "peak": 0.912}


@pytest.mark.parametrize("count", ["x", "4x", ""])
def test_parse_run_refuses_an_unknown_count(count):
    samples = [(1000 * NS, 0.61)]
    with pytest.raises(MeasurementError):
        model.parse_run(printed(samples, count), [1000 * NS])


def test_parse_run_refuses_a_missing_or_moved_sample():
    samples = [(1000 * NS, 0.61)]
    with pytest.raises(MeasurementError):
        model.parse_run(printed(samples), [1000 * NS, 2000 * NS])
    with pytest.raises(MeasurementError):
        model.parse_run(printed(samples), [1001 * NS])


def test_pulse_file_is_in_order_and_in_model_units(tmp_path):
    pulses = Pulses()
    pulses.add(300 * NS, 9 * NS, 1.08e-15)
    pulses.add(100 * NS, 49 * NS, 10e-15)
    model.write_pulses(tmp_path / "pulses.txt", pulses)
    rows = np.loadtxt(tmp_path / "pulses.txt")
    assert rows[:, 0] == pytest.approx([100.0, 300.0])
    assert rows[:, 2] == pytest.approx([10.0, 1.08])


def test_track_file_merges_tracks_and_samples_in_time_order(tmp_path):
    model.write_tracks(tmp_path / "tracks.txt", {"rst": [(0.0, 1), (50 * NS, 0)],
                                                 "enable": [(20 * NS, 1)]}, [30 * NS])
    lines = (tmp_path / "tracks.txt").read_text().split("\n")
    assert lines[:4] == ["0.0000 rst 1", "20.0000 enable 1", "30.0000 sample", "50.0000 rst 0"]


def test_agreement_is_relative_to_the_transistors():
    assert model.agreement_pct(101.0, 100.0) == pytest.approx(1.0)
    assert model.agreement_pct(100.0, 101.0) == pytest.approx(100.0 / 101.0)
    with pytest.raises(MeasurementError):
        model.agreement_pct(1.0, 0.0)


def detector_case(threshold=1.03, rise=12 * NS, fall=16 * NS):
    """Block-run CSA output from the burst on, and an ideal detector with known delays."""
    start = 1000 * NS
    time = np.arange(0.0, start + model.LENGTH, 0.2 * NS)
    into = time - start
    out = np.full_like(time, 0.6)
    burst = (into >= model.BURST[0]) & (into < model.LEVEL_RESET)
    out[burst] = 1.8 - 1.2 * np.exp(-(into[burst] - model.BURST[0]) / (5 * NS))
    fill_end = model.LEVEL_FILL[0] + model.LEVEL_FILL[1]
    ramp_end = model.LEVEL_RAMP[0] + model.LEVEL_RAMP[1]
    back_end = model.LEVEL_BACK[0] + model.LEVEL_BACK[1]
    slope = 0.2e-3 / NS
    fill = (into >= model.LEVEL_FILL[0]) & (into < fill_end)
    out[fill] = 0.6 + 0.35 * (into[fill] - model.LEVEL_FILL[0]) / model.LEVEL_FILL[1]
    up = (into >= fill_end) & (into < ramp_end)
    out[up] = 0.95 + slope * (into[up] - fill_end)
    peak = 0.95 + slope * (ramp_end - fill_end)
    down = (into >= ramp_end) & (into < back_end)
    out[down] = peak - slope * (into[down] - ramp_end)
    out[into >= back_end] = peak - slope * (back_end - ramp_end)
    over = out > threshold
    above = np.zeros_like(time)
    for index in range(1, len(time)):
        delay = rise if over[index] else fall
        before = np.interp(time[index] - delay, time, over.astype(float))
        above[index] = 1.8 if before >= 0.5 else 0.0
    return time, out, above, start


def test_level_parameters_read_threshold_and_both_delays():
    time, out, above, start = detector_case()
    threshold, rise, fall = model.level_parameters(time, out, above, start)
    # the ramp lags of 2.4 mV up and 3.2 mV down leave 0.4 mV in the mean
    assert threshold == pytest.approx(1.0296, abs=0.3e-3)
    assert rise == pytest.approx(12 * NS, abs=0.5 * NS)
    assert fall == pytest.approx(16 * NS, abs=0.5 * NS)


def test_level_parameters_refuse_a_detector_that_never_switches():
    time, out, _, start = detector_case()
    with pytest.raises(MeasurementError):
        model.level_parameters(time, out, np.zeros_like(time), start)
    with pytest.raises(MeasurementError):
        model.level_parameters(time, out, np.full_like(time, 1.8), start)


def test_frame_counts_with_the_calibration_given(monkeypatch, tmp_path):
    # a model run that latched ten pumps and moved the output by 50 mV between the samples
    monkeypatch.setattr(model, "run_model",
                        lambda *arguments: ([0.60, 0.65], {"count": 10, "overrange": 0}))
    behaviour = {"package": 20.0, "gain": 100.0}
    own, _ = model.frame(behaviour, Pulses(), tmp_path, program="unused")
    assert own == pytest.approx(10 * 20e-15 + 100e-15 * 0.05, rel=1e-9)
    other, _ = model.frame(behaviour, Pulses(), tmp_path, program="unused",
                           calibration={"package": 22.0, "gain": 110.0})
    assert other == pytest.approx(10 * 22e-15 + 110e-15 * 0.05, rel=1e-9)
