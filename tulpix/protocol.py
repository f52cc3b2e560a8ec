"""Calibration, frame and pump-cycle sequences of the channel benches, and their figures."""

import numpy as np

from .measure import (MeasurementError, check_linear, count_edges, counted_charge,
                      error_pct, package, residual_gain, rising_edges, settling_time, step,
                      window)
from .sensor import EDGE, Pulses

NS = 1e-9
TEST_CURRENT = 0.2e-6
LEAKAGE = 1e-9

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
        # the step has the leakage drift removed, so only the pulse charge counts here
        injected = pulses.charge(before[1], after[0])
        packages.append(package(gain, injected, step(time, out, before, after, start + 50 * NS)))
    return gain, float(np.mean(packages)), packages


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


# pump cycle: ten injections from the baseline that stop just after the threshold crossing
# Each slot starts with a CSA reset, so every injection starts from the same settled baseline
# and the crossing walks through the clock period in 1 ns steps. The injected charge takes the
# output 20 mV past the threshold, so the comparator fires whatever its offset, and the input
# current stops before the dump, so only leakage flows while the output settles.
CYCLE_SLOTS = [100 * NS + k * 301 * NS for k in range(10)]
CYCLE_INJECTION = 100 * NS
CYCLE_OVERDRIVE = 20e-3


def cycle_tracks():
    resets = [(0.0, 1), (50 * NS, 0)]
    for slot in CYCLE_SLOTS:
        resets += [(slot, 1), (slot + 40 * NS, 0)]
    return {"rst": resets, "rst_n": [(0.0, 0), (20 * NS, 1)], "enable": [(60 * NS, 1)]}


def cycle_pulses(gain, baseline, threshold):
    """Injections that take the settled baseline CYCLE_OVERDRIVE past the threshold."""
    charge = gain * (threshold - baseline + CYCLE_OVERDRIVE)
    if charge <= 0:
        raise MeasurementError("the baseline sits above the threshold")
    pulses = Pulses()
    for slot in CYCLE_SLOTS:
        pulses.add_current(slot + CYCLE_INJECTION, charge / TEST_CURRENT, TEST_CURRENT)
    return pulses


def settled_levels(waves):
    """Settled CSA output and threshold after the first calibration reset."""
    _, out = window(waves["time"], waves["out"], *GAIN_BEFORE)
    _, threshold = window(waves["time"], waves["vth"], *GAIN_BEFORE)
    return float(np.mean(out)), float(np.mean(threshold))


def pump_cycles(waves, pulses, tolerance):
    """Threshold crossing to settled output, and input current after the crossing, per slot."""
    time, out = waves["time"], waves["out"]
    crossings = rising_edges(time, out - waves["vth"], 0.0)
    cycles = []
    after = []
    for slot, start, length in zip(CYCLE_SLOTS, pulses.starts, pulses.lengths):
        inside = crossings[(crossings > start) & (crossings < slot + 300 * NS)]
        if len(inside) != 1:
            raise MeasurementError(f"the injection at {start / NS:.0f} ns crossed the threshold"
                                   f" {len(inside)} times")
        final = (slot + 265 * NS, slot + 300 * NS)
        cycles.append(settling_time(time, out, inside[0], tolerance, final))
        after.append(start + length + 2 * EDGE - inside[0])
    return cycles, after
