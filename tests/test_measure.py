"""Tests of the channel measurements on synthetic CSA waveforms with known answers."""

import math

import numpy as np
import pytest

from tulpix import protocol
from tulpix.measure import (MeasurementError, check_event_log, check_inside, count_edges,
                            latched_word, linear_range, load_wrdata, logged_value, rising_edges,
                            settling_time, step, worst)
from tulpix.sensor import PHOTON_CHARGE, Pulses

NS = 1e-9
C_F = 100e-15


def close(expected, rel=None, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which hides femtocoulombs."""
    return pytest.approx(expected, rel=rel, abs=abs)
TAU = 8 * NS
BASELINE = 0.6
THRESHOLD = 0.7
LATENCY = 25 * NS


def csa_waves(pulses, pumps, package, feedback=C_F, clip=None, stop=2400 * NS,
              resets=None):
    """Ideal CSA output for an input pulse train and pumps at given times."""
    time = np.arange(0.0, stop, 0.25 * NS)
    current = pulses.current(time) + protocol.LEAKAGE
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))
    out = BASELINE + charge / feedback
    pump = np.zeros_like(time)
    for when in pumps:
        settle = 1.0 - np.exp(-np.clip(time - when, 0.0, None) / TAU)
        out -= package / feedback * settle
        pump[(time >= when) & (time < when + 30 * NS)] = 1.8
    resets = resets if resets is not None else protocol.CALIBRATION.resets()
    for (reset_start, _), (reset_end, _) in zip(resets[0::2], resets[1::2]):
        after = time >= reset_end
        level = np.interp(reset_end, time, out)
        out[after] -= level - BASELINE
        out[(time >= reset_start) & (time < reset_end)] = BASELINE
    if clip is not None:
        out = np.minimum(out, clip)
    return {"time": time, "out": out, "pump": pump, "pump_strobe": pump,
            "vth": np.full_like(time, THRESHOLD)}


def calibration_case(package=20e-15, feedback=C_F, clip=None, calibration=None):
    calibration = calibration or protocol.CALIBRATION
    pulses = calibration.pulses()
    pumps = [start + protocol.PUMP_DELAY for start in calibration.starts]
    return csa_waves(pulses, pumps, package, feedback, clip, stop=calibration.end,
                     resets=calibration.resets()), pulses


# calibration

@pytest.mark.parametrize("calibration", [protocol.CALIBRATION, protocol.Calibration(3)])
def test_calibration_recovers_gain_and_package(calibration):
    waves, pulses = calibration_case(calibration=calibration)
    gain, package, packages = calibration.measure(waves, pulses)
    assert gain == close(C_F, rel=2e-3)
    assert package == close(20e-15, rel=2e-3)
    assert len(packages) == len(calibration.starts)


@pytest.mark.parametrize("package, feedback", [(23.5e-15, 112e-15), (16.4e-15, 88e-15)])
def test_calibration_follows_package_and_gain(package, feedback):
    waves, pulses = calibration_case(package=package, feedback=feedback)
    gain, measured, _ = protocol.CALIBRATION.measure(waves, pulses)
    assert gain == close(feedback, rel=2e-3)
    assert measured == close(package, rel=2e-3)


def test_calibration_fits_in_the_reference_deck():
    assert protocol.CALIBRATION.end < 1000 * NS
    with pytest.raises(ValueError):
        protocol.Calibration(0)


def test_calibration_slots_keep_the_clock_phase():
    # every injection starts at the same phase of the 10 ns pump clock
    phases = {round(start / NS) % 10 for start in protocol.Calibration(3).starts}
    assert len(phases) == 1


def test_clipped_calibration_step_is_refused():
    # a test charge of 25 fC drives the output into a clip at 0.82 V
    calibration = protocol.CALIBRATION
    pulses = calibration.pulses()
    pulses.add_current(protocol.GAIN_TEST[0], protocol.GAIN_TEST[1], 0.3e-6)
    waves = csa_waves(pulses, [], 20e-15, clip=0.82, stop=calibration.end)
    with pytest.raises(MeasurementError, match="left"):
        calibration.measure(waves, pulses)


def test_injection_without_its_pump_is_refused():
    calibration = protocol.CALIBRATION
    pulses = calibration.pulses()
    pumps = [start + protocol.PUMP_DELAY for start in calibration.starts[:-1]]
    waves = csa_waves(pulses, pumps, 20e-15, stop=calibration.end)
    with pytest.raises(MeasurementError):
        calibration.measure(waves, pulses)


def test_injection_with_two_pumps_is_refused():
    # two small pumps keep the output in range, so only the pump count can refuse them
    calibration = protocol.CALIBRATION
    pulses = calibration.pulses()
    pumps = [start + protocol.PUMP_DELAY for start in calibration.starts]
    pumps.append(calibration.starts[0] + protocol.PUMP_DELAY + 40 * NS)
    waves = csa_waves(pulses, pumps, 8e-15, stop=calibration.end, resets=calibration.resets())
    with pytest.raises(MeasurementError, match="drew 2 pumps"):
        calibration.measure(waves, pulses)


def test_pump_during_the_gain_test_is_refused():
    waves, pulses = calibration_case()
    waves["pump"][(waves["time"] > 300 * NS) & (waves["time"] < 330 * NS)] = 1.8
    with pytest.raises(MeasurementError, match="held off"):
        protocol.CALIBRATION.measure(waves, pulses)


def test_calibration_without_any_pump_is_refused():
    waves, pulses = calibration_case()
    waves["pump"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError, match="never rose"):
        protocol.CALIBRATION.measure(waves, pulses)


def test_gain_from_negative_step_is_refused():
    waves, pulses = calibration_case()
    waves["out"] = 1.1 - waves["out"]
    with pytest.raises(MeasurementError):
        protocol.CALIBRATION.measure(waves, pulses)


def test_pump_track_is_active_low_for_three_cycles():
    edges = protocol.pump_track([235 * NS, 615 * NS])
    assert edges == [(0.0, 1), (235 * NS, 0), (265 * NS, 1), (615 * NS, 0), (645 * NS, 1)]
    calibration = protocol.Calibration(2)
    falls = [time for time, level in calibration.block_tracks()["pump_b"] if level == 0]
    assert falls == [start + 85 * NS for start in calibration.starts]


def test_block_pump_ends_before_the_settled_window():
    for start in protocol.Calibration(2).starts:
        assert start + protocol.PUMP_DELAY + protocol.PUMP_WIDTH < \
            start + protocol.PACKAGE_AFTER[0] - 40 * NS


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
    out = BASELINE + (charge - removed) / C_F
    return {"time": time, "out": out, "pump_strobe": strobe}, pulses


@pytest.mark.parametrize("residual_fc", [7.0, -7.0])
def test_frame_error_with_residuals_of_both_signs(residual_fc):
    waves, pulses = frame_case(residual_fc)
    assert protocol.frame_strobes(waves) == 25
    error, counted, injected = protocol.frame_error(waves, pulses, C_F, 20e-15, 25, 0)
    assert injected == close(500e-15 + residual_fc * 1e-15, rel=1e-3)
    assert counted == close(injected, rel=1e-3)
    assert abs(error) < 0.1


def test_frame_error_sees_a_wrong_package():
    waves, pulses = frame_case(7.0)
    error, *_ = protocol.frame_error(waves, pulses, C_F, 21e-15, 25, 0)
    assert error == close(100 * 25e-15 / 507e-15, rel=0.01)


def test_frame_error_sees_a_missing_pump():
    waves, pulses = frame_case(7.0)
    error, *_ = protocol.frame_error(waves, pulses, C_F, 20e-15, 24, 0)
    assert error == close(-100 * 20e-15 / 507e-15, rel=0.01)


def lifted(waves, at, level):
    """The frame's CSA output moved to `level` around one sample time."""
    moved = dict(waves, out=waves["out"].copy())
    near = np.abs(moved["time"] - at) < 20 * NS
    moved["out"][near] = level
    return moved


def test_frame_samples_read_the_baseline_and_the_end():
    waves, _ = frame_case(-7.0)
    baseline, end = protocol.frame_samples(waves)
    assert baseline == close(BASELINE, abs=1e-4)
    assert end == close(BASELINE - 0.07, abs=1e-3)


@pytest.mark.parametrize("at", [protocol.BASELINE, protocol.FRAME_END])
@pytest.mark.parametrize("level", [1.06, 0.47])
def test_sample_outside_the_linear_range_needs_the_flag(at, level):
    waves, pulses = frame_case(7.0)
    waves = lifted(waves, at, level)
    with pytest.raises(MeasurementError, match="without the overrange flag"):
        protocol.frame_error(waves, pulses, C_F, 20e-15, 25, 0)
    _, counted, _ = protocol.frame_error(waves, pulses, C_F, 20e-15, 25, 1)
    baseline, end = (level, BASELINE + 0.07) if at == protocol.BASELINE else (BASELINE, level)
    assert counted == close(500e-15 + C_F * (end - baseline), rel=1e-3)


@pytest.mark.parametrize("samples", [(1.049, 0.481), (0.481, 1.049)])
def test_samples_just_inside_the_range_pass(samples):
    protocol.check_samples(samples, 0)


@pytest.mark.parametrize("samples", [(1.051, 0.6), (0.6, 1.051), (0.479, 0.6), (0.6, 0.479)])
def test_samples_just_outside_the_range_are_refused(samples):
    with pytest.raises(MeasurementError):
        protocol.check_samples(samples, 0)
    protocol.check_samples(samples, 1)


@pytest.mark.parametrize("samples, overrange", [((0.6, math.nan), 0), ((0.6, 0.7), None),
                                                ((0.6, 0.7), 2), ((0.6,), 0),
                                                ((0.6, 0.7, 0.8), 1)])
def test_garbled_samples_or_flag_are_refused(samples, overrange):
    with pytest.raises(MeasurementError):
        protocol.check_samples(samples, overrange)


def test_frame_without_its_output_or_its_end_is_refused():
    waves, pulses = frame_case(7.0)
    with pytest.raises(MeasurementError):
        protocol.frame_samples({"time": waves["time"]})
    short = {name: values[waves["time"] < protocol.FRAME_END - 5 * NS]
             for name, values in waves.items()}
    with pytest.raises(MeasurementError, match="span"):
        protocol.frame_error(short, pulses, C_F, 20e-15, 25, 0)


# count latch

VDD = 1.8


def latch_waves(count, overflow=0, overrange=0, levels=None, stop=None):
    """Bridged latch outputs holding a count and both flags from before `frame_end` on."""
    stop = stop or protocol.LATCH_READ[1] + 2 * NS
    time = np.arange(protocol.FRAME_END - 20 * NS, stop, 0.5 * NS)
    bits = [(count >> position) & 1 for position in range(12)] + [overflow, overrange]
    names = protocol.COUNT_BITS + protocol.FLAGS
    waves = {"time": time}
    for name, bit in zip(names, bits):
        held = np.full_like(time, 0.0)
        held[time > protocol.FRAME_END + 8 * NS] = bit * VDD
        waves[name] = held
    for name, level in (levels or {}).items():
        waves[name][time > protocol.FRAME_END + 8 * NS] = level
    return waves


@pytest.mark.parametrize("count", [0, 1, 54, 0b101100111010, 4094])
def test_latch_reads_the_count(count):
    assert protocol.frame_latch(latch_waves(count), VDD, count) == (count, 0, 0)


def test_latch_reads_bits_least_significant_first():
    # a reversed or shifted bit order would read 0b010111001101 or twice the count
    waves = latch_waves(0b101100111010)
    assert latched_word(waves, protocol.COUNT_BITS, *protocol.LATCH_READ, VDD) == 2874
    assert latched_word(waves, protocol.COUNT_BITS[::-1], *protocol.LATCH_READ, VDD) == 1485
    assert latched_word(waves, protocol.COUNT_BITS[1:], *protocol.LATCH_READ, VDD) == 1437


@pytest.mark.parametrize("strobes, count, overflow, overrange",
                         [(4095, 4095, 1, 0), (54, 54, 0, 1), (5000, 4095, 1, 1)])
def test_latch_reads_each_flag(strobes, count, overflow, overrange):
    waves = latch_waves(count, overflow, overrange)
    assert protocol.frame_latch(waves, VDD, strobes) == (count, overflow, overrange)


@pytest.mark.parametrize("name, level", [("count_5", 0.9), ("overrange", 0.9),
                                         ("count_0", 1.2), ("count_11", np.nan)])
def test_latch_refuses_a_bit_off_the_rails(name, level):
    # an unknown bit comes out of the bridges at half the supply and must not read as 0
    with pytest.raises(MeasurementError, match=name):
        protocol.frame_latch(latch_waves(54, levels={name: level}), VDD, 54)


def test_latch_refuses_a_bit_that_moves_while_read():
    waves = latch_waves(54)
    waves["count_3"][waves["time"] > protocol.LATCH_READ[0] + 2 * NS] = VDD
    with pytest.raises(MeasurementError, match="count_3"):
        protocol.frame_latch(waves, VDD, 54)


def test_latch_refuses_a_missing_bit_or_window():
    waves = latch_waves(54)
    del waves["count_7"]
    with pytest.raises(MeasurementError, match="count_7"):
        protocol.frame_latch(waves, VDD, 54)
    with pytest.raises(MeasurementError):
        protocol.frame_latch(latch_waves(54, stop=protocol.LATCH_READ[0]), VDD, 54)
    with pytest.raises(MeasurementError):
        latched_word(latch_waves(54), [], *protocol.LATCH_READ, VDD)
    with pytest.raises(MeasurementError):
        protocol.frame_latch(latch_waves(54), 0.0, 54)


@pytest.mark.parametrize("count, overflow, strobes", [(0, 0, 50), (53, 0, 54), (55, 0, 54),
                                                     (4095, 0, 4095), (54, 1, 54)])
def test_latch_that_disagrees_with_the_strobes_is_refused(count, overflow, strobes):
    with pytest.raises(MeasurementError, match=f"after {strobes} pump strobes"):
        protocol.frame_latch(latch_waves(count, overflow), VDD, strobes)


# late burst

def late_waves(count, overrange, strobes, flag_level=None):
    """Strobes in a late-burst frame and the latch holding `count` and the flag after it."""
    time = np.arange(0.0, protocol.LATE_READ[1] + 2 * NS, 0.5 * NS)
    strobe = np.zeros_like(time)
    for index in range(strobes):
        when = protocol.LATE_END - 240 * NS + 50 * NS * index
        strobe[(time >= when) & (time < when + 10 * NS)] = VDD
    waves = {"time": time, "pump_strobe": strobe}
    held = time > protocol.LATE_END + 8 * NS
    for position, name in enumerate(protocol.COUNT_BITS):
        waves[name] = np.where(held, ((count >> position) & 1) * VDD, 0.0)
    waves["overrange"] = np.where(held, overrange * VDD if flag_level is None else flag_level, 0.0)
    return waves


@pytest.mark.parametrize("overrange", [0, 1])
def test_late_latch_reads_count_and_flag(overrange):
    assert protocol.late_latch(late_waves(4, overrange, 4), VDD) == (4, overrange)


@pytest.mark.parametrize("count, strobes", [(3, 4), (4, 3), (0, 4)])
def test_late_latch_that_disagrees_with_the_strobes_is_refused(count, strobes):
    with pytest.raises(MeasurementError, match="strobes"):
        protocol.late_latch(late_waves(count, 1, strobes), VDD)


def test_late_latch_refuses_an_unknown_or_missing_flag():
    with pytest.raises(MeasurementError, match="overrange"):
        protocol.late_latch(late_waves(4, 1, 4, flag_level=0.9), VDD)
    waves = late_waves(4, 1, 4)
    del waves["overrange"]
    with pytest.raises(MeasurementError, match="overrange"):
        protocol.late_latch(waves, VDD)


def test_late_burst_lands_250_ns_before_the_end_sample():
    pulses = protocol.late_pulses(216.8e-15)
    assert pulses.starts == [protocol.LATE_END - 250 * NS]
    assert pulses.charge(protocol.LATE_BASELINE, protocol.LATE_END) == close(216.8e-15, rel=1e-9)


LOADED_LOG = """Circuit: * Tulpix frame bench, corner tt
Override trtol to 7 for xspice 'A' devices
No. of Data Rows : 56178
"""


def test_event_log_of_a_running_counter_passes():
    check_event_log(LOADED_LOG)


@pytest.mark.parametrize("complaint", [
    "/work/build/synth/frame_counter.vvp: Unable to open input file.",
    "Cannot open shared library ivlng: ivlng.so: cannot open shared object file",
    "Instance: xchannel.acounter   Message: d_cosim failed to load simulation binary ivlng.",
    "Instance: xchannel.acounter   Message: Warning: mismatched XSPICE/co-simulator input"
    " counts: 6/0.",
])
def test_event_log_of_a_dead_counter_fails(complaint):
    with pytest.raises(MeasurementError):
        check_event_log(LOADED_LOG + complaint + "\n")


def test_frame_end_pulse_clocks_the_latch_before_it_is_read():
    tracks = protocol.frame_tracks()
    assert tracks["frame_end"] == [(0.0, 0), (protocol.FRAME_END, 1),
                                   (protocol.FRAME_END + protocol.LATCH_PULSE, 0)]
    # rising clock edges at 5 ns + k 10 ns, three of them while frame_end is high
    edges = [5 * NS + k * 10 * NS for k in range(int(protocol.LATCH_READ[1] / (10 * NS)) + 1)]
    latched = [edge for edge in edges
               if protocol.FRAME_END < edge < protocol.FRAME_END + protocol.LATCH_PULSE]
    assert len(latched) == 3
    assert latched[-1] + 5 * NS < protocol.LATCH_READ[0]
    for name in ("rst", "enable"):
        assert tracks[name][-1][0] < protocol.FRAME_END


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


def cycle_case(taus, package=20e-15):
    """Ten pump-cycle slots, each settling with its own time constant."""
    pulses = protocol.cycle_pulses(C_F, BASELINE, THRESHOLD)
    time = np.arange(0.0, protocol.CYCLE_SLOTS[-1] + 301 * NS, 0.25 * NS)
    out = np.full_like(time, BASELINE)
    for slot, start, length, tau in zip(protocol.CYCLE_SLOTS, pulses.starts, pulses.lengths, taus):
        inside = (time >= slot) & (time < slot + 301 * NS)
        local = time[inside]
        current = pulses.current(local) + protocol.LEAKAGE
        charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(local))))
        level = BASELINE + (charge - np.interp(slot + 40 * NS, local, charge)) / C_F
        level[local < slot + 40 * NS] = BASELINE
        crossing = local[np.argmax(level > THRESHOLD)]
        level -= package / C_F * (1 - np.exp(-np.clip(local - crossing - LATENCY, 0.0, None) / tau))
        out[inside] = level
    return {"time": time, "out": out, "vth": np.full_like(time, THRESHOLD)}, pulses


def test_pump_cycles_pick_each_injection():
    taus = [TAU, 1.5 * TAU] * 5
    waves, pulses = cycle_case(taus)
    cycles, after = protocol.pump_cycles(waves, pulses, 2e-3, (0.38, 1.19))
    expected = [LATENCY + tau * math.log(0.2 / 2e-3) for tau in taus]
    assert cycles == close(expected, abs=1.5 * NS)
    assert worst(cycles) == close(max(expected), abs=1.5 * NS)
    # 20 mV of overdrive at 2 mV/ns leaves about 10 ns of input current after the crossing
    assert after == close([10.5 * NS] * 10, abs=1.5 * NS)


def test_pump_cycles_settle_near_the_floor():
    # 20 mV over the threshold less one package leaves the output at about 0.52 V
    waves, pulses = cycle_case([TAU] * 10)
    settled = np.interp(protocol.CYCLE_SLOTS[0] + 280 * NS, waves["time"], waves["out"])
    assert settled == close(0.52, abs=5e-3)
    protocol.pump_cycles(waves, pulses, 2e-3, (0.503, 1.19))
    with pytest.raises(MeasurementError, match="outside the CSA's linear range"):
        protocol.pump_cycles(waves, pulses, 2e-3, (0.536, 1.19))


@pytest.mark.parametrize("bad_slot", [0, 9])
def test_pump_cycle_settled_below_the_floor_is_refused_in_any_slot(bad_slot):
    # a package 10% larger in one slot settles 20 mV lower than the others
    waves, pulses = cycle_case([TAU] * 10)
    slot = protocol.CYCLE_SLOTS[bad_slot]
    later = (waves["time"] > slot + 150 * NS) & (waves["time"] < slot + 301 * NS)
    waves["out"][later] -= 0.02
    with pytest.raises(MeasurementError, match=f"at {(slot + 100 * NS) / NS:.0f} ns"):
        protocol.pump_cycles(waves, pulses, 2e-3, (0.51, 1.19))


def test_cycle_injection_follows_the_gain():
    small = protocol.cycle_pulses(86e-15, BASELINE, THRESHOLD)
    large = protocol.cycle_pulses(114e-15, BASELINE, THRESHOLD)
    assert small.charges[0] == close(86e-15 * 0.12, rel=1e-9)
    assert large.charges[0] == close(114e-15 * 0.12, rel=1e-9)
    with pytest.raises(MeasurementError):
        protocol.cycle_pulses(100e-15, THRESHOLD + 0.05, THRESHOLD)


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


# ten packages

def count_case(pumps, reference=23.2e-15, package=None):
    """A counting run whose pumps each remove `package`, strobed 150 ns apart."""
    pulses, read = protocol.count_pulses(reference, 10)
    time = np.arange(0.0, read + 20 * NS, 0.5 * NS)
    strobe = np.zeros_like(time)
    removed = np.zeros_like(time)
    for index in range(pumps):
        when = protocol.COUNT_START + 60 * NS + 110 * NS * index
        strobe[(time >= when) & (time < when + 10 * NS)] = 1.62
        removed += (package or reference) * (time > when)
    current = pulses.current(time) + protocol.LEAKAGE
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))
    out = BASELINE + (charge - removed) / C_F
    return {"time": time, "out": out, "pump_strobe": strobe}, pulses, read


def test_count_injects_ten_reference_packages():
    pulses, read = protocol.count_pulses(23.2e-15, 10)
    assert pulses.charge(0.0, read) == close(232e-15, rel=1e-9)
    assert read == close(protocol.COUNT_START + 232e-15 / protocol.TEST_CURRENT + 200 * NS,
                         rel=1e-9)
    small, _ = protocol.count_pulses(11.6e-15, 10)
    assert small.charge(0.0, 1.0) == close(116e-15, rel=1e-9)


@pytest.mark.parametrize("pumps, expected", [(10, -0.057), (9, -1.057), (11, 0.943)])
def test_count_error_against_the_reference(pumps, expected):
    waves, pulses, read = count_case(pumps)
    error, counted, injected, residual = protocol.count_error(waves, pulses, 23.2e-15, read)
    assert counted == pumps
    leakage = protocol.LEAKAGE * (read - protocol.COUNT_BASELINE)
    assert injected == close(232e-15 + leakage, rel=1e-9)
    assert error == close(pumps - 10 - leakage / 23.2e-15, rel=1e-9)
    assert error == close(expected, abs=5e-3)
    assert residual == close((injected - pumps * 23.2e-15) / C_F, rel=1e-3)


def test_count_sees_a_package_off_by_ten_percent():
    # an instance whose package is 10% high removes the same charge in nine pumps
    waves, pulses, read = count_case(9, package=25.5e-15)
    error, _, injected, residual = protocol.count_error(waves, pulses, 23.2e-15, read)
    assert abs(error) > 1
    assert residual == close((injected - 9 * 25.5e-15) / C_F, rel=1e-3)


def test_count_refuses_a_missing_reference_or_strobe():
    with pytest.raises(MeasurementError):
        protocol.count_pulses(0.0, 10)
    with pytest.raises(MeasurementError):
        protocol.count_pulses(-20e-15, 10)
    waves, pulses, read = count_case(0)
    with pytest.raises(MeasurementError, match="never rose"):
        protocol.count_error(waves, pulses, 23.2e-15, read)


def test_count_tracks_enable_pumping_at_the_baseline():
    tracks = protocol.count_tracks()
    assert tracks["enable"] == [(protocol.COUNT_BASELINE, 1)]
    assert tracks["rst"] == [(0.0, 1), (protocol.RESET, 0)]
    assert tracks["frame_end"] == [(0.0, 0)]
    assert protocol.COUNT_BASELINE == close(protocol.RESET + 100 * NS, rel=1e-9)


# linear range

def ramp_case(bottom=0.44, top=1.19, softness=0.02):
    """CSA output on the range ramps, its slope bending softly below `bottom` and above `top`."""
    start = protocol.CALIBRATION.end
    falling, rising = protocol.range_windows(start)
    time = np.arange(start, start + protocol.RANGE_LENGTH, 0.5 * NS)
    out = np.full_like(time, BASELINE)
    fall = (time >= falling[0] - 20 * NS) & (time <= falling[1])
    out[fall] = 0.9 - 1e6 * (time[fall] - time[fall][0])
    rise = (time >= rising[0] - 20 * NS) & (time <= rising[1])
    out[rise] = BASELINE + 2e6 * (time[rise] - time[rise][0])
    return time, soft_limits(out, bottom, top, softness), falling, rising


def soft_limits(values, bottom, top, softness):
    """A smooth clip whose slope has fallen by 1% at exactly `bottom` and `top`."""
    # the slope of a softplus clip is 1 / (1 + exp((edge - value) / s)), which is 0.99 at
    # s ln 99 from its edge
    offset = softness * math.log(99)
    low_edge = bottom - offset
    high_edge = top + offset
    lower = low_edge + softness * np.logaddexp(0.0, (values - low_edge) / softness)
    return high_edge - softness * np.logaddexp(0.0, (high_edge - lower) / softness)


@pytest.mark.parametrize("bottom, top", [(0.443, 1.19), (0.378, 1.06), (0.476, 1.30)])
def test_linear_range_finds_both_ends(bottom, top):
    time, out, falling, rising = ramp_case(bottom, top)
    low, high = linear_range(time, out, falling, rising)
    assert low == close(bottom, abs=3e-3)
    assert high == close(top, abs=3e-3)


def test_linear_range_sees_a_range_half_as_wide():
    time, out, falling, rising = ramp_case(0.47, 1.01)
    low, high = linear_range(time, out, falling, rising)
    assert low == close(0.47, abs=3e-3)
    assert high == close(1.01, abs=3e-3)


def test_linear_range_refuses_swapped_windows():
    time, out, falling, rising = ramp_case()
    with pytest.raises(MeasurementError):
        linear_range(time, out, rising, falling)


def test_linear_range_refuses_a_ramp_that_never_bends():
    time, out, falling, rising = ramp_case(bottom=0.05, top=2.5)
    with pytest.raises(MeasurementError, match="never left"):
        linear_range(time, out, falling, rising)


@pytest.mark.parametrize("level", [0.3, 0.5])
def test_linear_range_refuses_a_flat_output(level):
    time, out, falling, rising = ramp_case()
    with pytest.raises(MeasurementError, match="never"):
        linear_range(time, np.full_like(out, level), falling, rising)


def test_linear_range_refuses_a_ramp_the_wrong_way():
    time, out, falling, rising = ramp_case()
    with pytest.raises(MeasurementError, match="wrong way"):
        linear_range(time, 1.3 - out, falling, rising)


def test_range_fall_pushes_current_into_the_input():
    pulses = Pulses()
    line = protocol.range_pulses(1000 * NS, pulses)
    words = line.split()
    assert words[:3] == ["ifall", "0", "in"]
    levels = [float(word) for word in line[line.index("(") + 1:-1].split()[1::2]]
    assert max(levels) == close(0.1e-6, rel=1e-9)
    assert min(levels) == 0.0
    # the sensor's two rises: 30 fC to about 0.9 V, then 100 fC through the top
    assert pulses.charge(0.0, 1.0) == close(130e-15, rel=1e-9)
    assert pulses.charge(0.0, 1000 * NS + protocol.RANGE_RESET) == close(30e-15, rel=1e-9)


def test_settled_level_inside_the_range():
    check_inside(0.52, 0.503, 1.19, "settled")
    with pytest.raises(MeasurementError, match="0.5200 V"):
        check_inside(0.52, 0.536, 1.19, "settled")
    with pytest.raises(MeasurementError):
        check_inside(1.2, 0.503, 1.19, "settled")


# logs

def test_logged_value_is_read():
    text = "Circuit: ten_packages_reference\nMC_MM_SWITCH = 0\nNo. of Data Rows : 900\n"
    assert logged_value(text, "MC_MM_SWITCH") == 0.0
    assert logged_value("MC_MM_SWITCH = 1\n", "MC_MM_SWITCH") == 1.0


@pytest.mark.parametrize("text", ["", "MC_MM_SWITCH = \n", "MC_MM_SWITCH = zero\n",
                                  "MC_MM_SWITCH = 0\nMC_MM_SWITCH = 1\n",
                                  "MC_MM_SWITCH = nan\n", "XMC_MM_SWITCH = 0\n"])
def test_missing_or_garbled_logged_value_fails(text):
    with pytest.raises(MeasurementError):
        logged_value(text, "MC_MM_SWITCH")


# csa_tb range script

def csa_tb_ramps(bottom, top):
    """csa_tb's output over its two ramps, bending softly at `bottom` and `top`."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("csa_range", "benches/csa_range.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    time = np.arange(0.0, 2800 * NS, 0.2 * NS)
    out = np.full_like(time, BASELINE + 0.2)
    fall = (time >= 1201 * NS) & (time <= 1801 * NS)
    out[fall] = BASELINE + 0.2 - 1e6 * (time[fall] - 1201 * NS)
    out[(time > 1801 * NS) & (time < 1950 * NS)] = BASELINE + 0.2 - 0.6
    out[(time >= 1950 * NS) & (time < 2051 * NS)] = BASELINE
    rise = time >= 2051 * NS
    out[rise] = BASELINE + 2e6 * (time[rise] - 2051 * NS)
    return script, time, soft_limits(out, bottom, top, 0.02)


@pytest.mark.parametrize("bottom, top", [(0.441, 1.108), (0.366, 1.513)])
def test_csa_range_reads_both_ends_of_csa_tb(tmp_path, bottom, top):
    script, time, out = csa_tb_ramps(bottom, top)
    np.savetxt(tmp_path / "csa_range.data", np.column_stack((time, out)))
    figures = script.measure(tmp_path)
    # Averaging the slope over 20 ns of the 2 mV/ns rise moves the 1% point of this
    # softness about 3.2 mV down, and the 2 ns grid quantizes each end to 1 mV to 2 mV.
    assert figures["out_low_v"] == close(bottom, abs=2e-3)
    assert figures["out_high_v"] == close(top - 3.2e-3, abs=2e-3)


def test_csa_range_fails_without_its_data(tmp_path):
    script, _, _ = csa_tb_ramps(0.44, 1.1)
    with pytest.raises(MeasurementError):
        script.measure(tmp_path)


# power

def test_driver_power_counts_the_charge_that_leaves_the_source():
    from tulpix.measure import driver_power

    # 10 fF charged to 1.8 V and back in every 10 ns period: C V^2 f = 3.24 uW
    time = np.linspace(0.0, 1e-6, 100001)
    phase = time % 1e-8
    current = np.where(phase < 1e-10, -18e-15 / 1e-10, 0.0)
    current += np.where((phase >= 5e-9) & (phase < 5.1e-9), 18e-15 / 1e-10, 0.0)
    assert driver_power(time, current, 1.8, 0.0, 1e-6) == close(3.24e-6, rel=0.02)
    assert driver_power(time, 2 * current, 1.8, 0.0, 1e-6) == close(6.48e-6, rel=0.02)
    # a source that only takes charge back costs its driver nothing
    assert driver_power(time, np.clip(current, 0.0, None), 1.8, 0.0, 1e-6) == 0.0


def test_driver_power_needs_points_in_its_window():
    from tulpix.measure import driver_power

    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        driver_power(time, np.ones(11), 1.8, 2e-6, 3e-6)
    with pytest.raises(MeasurementError):
        driver_power(time, np.ones(5), 1.8, 0.0, 1e-6)


def test_photons_go_through_a_table_and_test_currents_through_a_pwl(tmp_path):
    pulses = Pulses()
    pulses.add_current(100 * NS, 50 * NS, 0.2e-6)
    pulses.poisson(200 * NS, 1200 * NS, 1e-7, seed=5)
    photons = len(pulses.selected(True))
    assert photons > 20 and len(pulses.selected(False)) == 1
    path = tmp_path / "sensor.spice"
    pulses.write(path, 1e-9)
    lines = path.read_text().splitlines()
    assert lines[1] == "isignal in 0 pwl("
    points = [tuple(float(word) for word in line.split()[1:]) for line in lines[2:-3]]
    assert len(points) == 5 and max(time for time, _ in points) < 200 * NS
    assert lines[-2] == "aphotons [%id(in 0)] photon_table"
    assert f'file="{tmp_path / "sensor.photons"}"' in lines[-1]
    table = np.loadtxt(tmp_path / "sensor.photons")
    assert len(table) == 4 * photons + 1
    charge = float(np.sum((table[1:, 1] + table[:-1, 1]) * np.diff(table[:, 0])) / 2.0)
    assert charge == close(photons * PHOTON_CHARGE, rel=1e-6)
    assert charge == close(pulses.charge(190 * NS, 1300 * NS), rel=1e-6)


# calibration through the injector

def injector_case(package=20e-15, feedback=C_F, injector_charge=7.5e-15):
    """Ideal CSA output of the injector calibration, each test line step a 1 ns charge.

    Returns the waves and the bench's own test currents, without the injector's charges.
    """
    from tulpix import injector

    calibration = injector.CALIBRATION
    pulses = calibration.pulses()
    steps = calibration.test_steps()
    # the gain step, then the pump step; the line's return falls inside a reset
    pulses.add(steps[0][0], 1 * NS, injector_charge)
    pulses.add(steps[2][0], 1 * NS, injector.PUMP_STEPS * injector_charge)
    pumps = [start + protocol.PUMP_DELAY for start in calibration.starts]
    waves = csa_waves(pulses, pumps, package, feedback, stop=calibration.end,
                      resets=calibration.resets())
    return waves, calibration.pulses()


def test_injector_calibration_recovers_gain_package_and_injector_charge():
    from tulpix import injector

    waves, pulses = injector_case(package=21e-15, feedback=110e-15, injector_charge=7.5e-15)
    result = injector.CALIBRATION.measure(waves, pulses)
    assert result.gain == close(110e-15, rel=3e-3)
    assert result.package == close(21e-15, rel=3e-3)
    assert result.injector_charge == close(7.5e-15, rel=3e-3)
    assert result.package_ratio() == close(21.0 / 7.5, rel=3e-3)
    assert result.exact_injector_charge() == close(7.5e-15, rel=3e-3)
    gain, package = result.calibrated(7.5e-15)
    assert gain == close(110e-15, rel=3e-3) and package == close(21e-15, rel=3e-3)


def test_injector_calibration_error_follows_the_chip_charge_in_both_directions():
    from tulpix import injector

    waves, pulses = injector_case(injector_charge=7.5e-15)
    result = injector.CALIBRATION.measure(waves, pulses)
    for scale in (1.01, 0.98):
        gain, package = result.calibrated(7.5e-15 * scale)
        assert package / result.package == close(scale, rel=5e-4)
        assert gain / result.gain == close(scale, rel=5e-4)


def test_injector_step_of_the_wrong_sign_is_refused():
    from tulpix import injector

    # the gain step turned round: the test line pushed the output down
    waves, pulses = injector_case(injector_charge=7.5e-15)
    calibration = injector.CALIBRATION
    turned = (waves["time"] > calibration.gain_start + 5 * NS) & (waves["time"] < calibration.slots[1])
    waves["out"][turned] -= 2 * 7.5e-15 / C_F
    with pytest.raises(MeasurementError, match="test line"):
        injector.CALIBRATION.measure(waves, pulses)


def test_injector_pump_step_without_its_pump_is_refused():
    from tulpix import injector

    waves, pulses = injector_case()
    late = waves["time"] > injector.CALIBRATION.injector_start
    waves["pump"][late] = 0.0
    with pytest.raises(MeasurementError, match="drew 0 pumps"):
        injector.CALIBRATION.measure(waves, pulses)


def test_injector_steps_fall_from_the_rest_level_and_rise_only_in_reset():
    from tulpix import injector
    from tulpix.bench import TEST_REST, test_line

    calibration = injector.CALIBRATION
    steps = calibration.test_steps()
    assert steps[0][1] == close(TEST_REST - injector.GAIN_STEP)
    assert steps[2][1] == close(TEST_REST - injector.PUMP_STEPS * injector.GAIN_STEP)
    resets = calibration.resets()
    assert any(start <= steps[1][0] <= end for (start, _), (end, _)
               in zip(resets[0::2], resets[1::2]))
    assert test_line().startswith(f"vtest_source test_s 0 {TEST_REST}")
    assert "pwl(0 1.4 6.0000e-07 1.4000 6.0100e-07 1.0500" in test_line(steps)


def test_pulses_after_keep_the_later_pulses_and_their_kind():
    pulses = protocol.CALIBRATION.pulses()
    pulses.poisson(protocol.FRAME_RESET, protocol.FRAME_RESET + 500 * NS, 1e-7, seed=9)
    later = pulses.after(protocol.CALIBRATION.end)
    assert len(later.starts) == len(pulses.starts) - 2
    assert all(later.photons) and min(later.starts) >= protocol.FRAME_RESET
    window = (protocol.FRAME_RESET, protocol.FRAME_RESET + 600 * NS)
    assert later.charge(*window) == close(pulses.charge(*window), rel=1e-12)
    assert pulses.after(protocol.FRAME_END).starts == []


def test_channel_frame_holds_the_reset_until_the_frame_reset_releases():
    tracks = protocol.channel_frame_tracks()
    assert tracks["rst"] == [(0.0, 1), (protocol.FRAME_RESET + protocol.RESET, 0)]
    assert tracks["enable"] == [(protocol.BASELINE, 1),
                                (protocol.FRAME_END - protocol.END_GUARD, 0)]
    assert tracks["frame_end"] == protocol.frame_tracks()["frame_end"]


def test_a_late_clock_keeps_the_phase_of_its_rising_edges():
    from tulpix.bench import clock

    assert "pulse(0 {vdd} 4.7500e-09 0.5n 0.5n 4.5n 10n)" in clock()
    assert "pulse(0 {vdd} 8.3475e-07 0.5n" in clock(830e-9)
    assert "pulse(0 {vdd} 8.4475e-07 0.5n" in clock(protocol.CLOCK_START)
