"""Calibration, frame and pump-cycle sequences of the channel benches, and their figures."""

import numpy as np

from .measure import (MeasurementError, check_linear, count_edges, counted_charge,
                      error_pct, package, residual_gain, rising_edges, settling_time, step,
                      worst)
from .sensor import Pulses

NS = 1e-9
TEST_CURRENT = 0.2e-6

# calibration: residual gain from a 10 fC test charge with pumping held off
GAIN_TEST = (250 * NS, 50 * NS)
GAIN_BEFORE = (150 * NS, 240 * NS)
GAIN_AFTER = (450 * NS, 600 * NS)
GAIN_AT = 275 * NS

# calibration: four single-package injections, one pump each
# The CSA is reset before each injection, because at the capacitor corners the package
# differs from the injected 20 fC by 12%, and four in a row would walk the output out of
# its linear range.
PACKAGE_SLOTS = [610 * NS + k * 450 * NS for k in range(4)]
PACKAGE_STARTS = [slot + 200 * NS for slot in PACKAGE_SLOTS]
PACKAGE_LENGTH = 100 * NS
CALIBRATION_END = PACKAGE_SLOTS[-1] + 450 * NS

CALIBRATION_TRACKS = {
    "rst": [(0.0, 1), (50 * NS, 0)] + [edge for slot in PACKAGE_SLOTS
                                       for edge in ((slot, 1), (slot + 50 * NS, 0))],
    "rst_n": [(0.0, 0), (20 * NS, 1)],
    "enable": [(700 * NS, 1), (CALIBRATION_END, 0)],
}

# frame: 50 ns reset, baseline 100 ns after release, 5 us, pumping stops 60 ns before the end
FRAME_RESET = CALIBRATION_END + 10 * NS
BASELINE = FRAME_RESET + 150 * NS
FRAME_END = BASELINE + 5000 * NS
END_GUARD = 60 * NS


def strobe_threshold(waves):
    return 0.5 * np.max(waves["pump_strobe"])


def calibration_pulses():
    pulses = Pulses()
    pulses.add_current(GAIN_TEST[0], GAIN_TEST[1], TEST_CURRENT)
    for start in PACKAGE_STARTS:
        pulses.add_current(start, PACKAGE_LENGTH, TEST_CURRENT)
    return pulses


def calibrate(waves, pulses):
    """Residual gain G (C/V) and mean package (C) of one run, with the four packages."""
    time, out = waves["time"], waves["out"]
    strobe = strobe_threshold(waves)

    check_linear(time, out, GAIN_BEFORE[0], GAIN_AFTER[1])
    if count_edges(time, waves["pump_strobe"], strobe, 0.0, GAIN_AFTER[1]):
        raise MeasurementError("a pump fired while pumping was held off")
    test_charge = pulses.charge(GAIN_BEFORE[1], GAIN_AFTER[0])
    gain = residual_gain(test_charge, step(time, out, GAIN_BEFORE, GAIN_AFTER, GAIN_AT))

    packages = []
    for start in PACKAGE_STARTS:
        before = (start - 50 * NS, start - 2 * NS)
        after = (start + 150 * NS, start + 245 * NS)
        check_linear(time, out, before[0], after[1])
        pumps = count_edges(time, waves["pump_strobe"], strobe, before[1], after[1])
        if pumps != 1:
            raise MeasurementError(f"the injection at {start / NS:.0f} ns drew {pumps} pumps")
        injected = pulses.charge(before[1], after[0]) + leakage_charge(before[1], after[0])
        packages.append(package(gain, injected, step(time, out, before, after, start + 50 * NS)))
    return gain, float(np.mean(packages)), packages


LEAKAGE = 1e-9


def leakage_charge(start, stop):
    return LEAKAGE * (stop - start)


def frame_tracks():
    tracks = {signal: list(edges) for signal, edges in CALIBRATION_TRACKS.items()}
    tracks["rst"] += [(FRAME_RESET, 1), (FRAME_RESET + 50 * NS, 0)]
    tracks["enable"] += [(BASELINE, 1), (FRAME_END - END_GUARD, 0)]
    return tracks


def frame_pulses(mean_current, seed):
    pulses = calibration_pulses()
    pulses.poisson(FRAME_RESET, FRAME_END + 10 * NS, mean_current, seed)
    return pulses


def frame_error(waves, pulses, gain, package_charge):
    """Counted against injected charge over the frame, in percent, with its parts."""
    time, out = waves["time"], waves["out"]
    pumps = count_edges(time, waves["pump_strobe"], strobe_threshold(waves), BASELINE, FRAME_END)
    residual = np.interp(FRAME_END, time, out) - np.interp(BASELINE, time, out)
    counted = counted_charge(pumps, package_charge, gain, residual)
    injected = pulses.charge(BASELINE, FRAME_END) + leakage_charge(BASELINE, FRAME_END)
    return error_pct(counted, injected), pumps, counted, injected


# pump cycle: one-package injections that start half a package below the baseline
CYCLE_FIRST = (200 * NS, 50 * NS)
CYCLE_STARTS = [500 * NS + k * 301 * NS for k in range(10)]
CYCLE_TOLERANCE = 2e-3


def cycle_tracks():
    return {"rst": [(0.0, 1), (50 * NS, 0)], "rst_n": [(0.0, 0), (20 * NS, 1)],
            "enable": [(150 * NS, 1)]}


def cycle_pulses():
    pulses = Pulses()
    pulses.add_current(CYCLE_FIRST[0], CYCLE_FIRST[1], TEST_CURRENT)
    for start in CYCLE_STARTS:
        pulses.add_current(start, PACKAGE_LENGTH, TEST_CURRENT)
    return pulses


def pump_cycles(waves):
    """Threshold crossing to settled output for each injection, in seconds."""
    time, out = waves["time"], waves["out"]
    crossings = rising_edges(time, out - waves["vth"], 0.0)
    cycles = []
    for start in CYCLE_STARTS:
        inside = crossings[(crossings > start) & (crossings < start + 200 * NS)]
        if len(inside) != 1:
            raise MeasurementError(f"the injection at {start / NS:.0f} ns crossed the threshold"
                                   f" {len(inside)} times")
        final = (start + 220 * NS, start + 295 * NS)
        cycles.append(settling_time(time, out, inside[0], CYCLE_TOLERANCE, final))
    return cycles


def largest_cycle(cycles):
    return worst(cycles)
