"""Calibration, frame, count and pump-cycle sequences of the channel benches, and their figures."""

import numpy as np

from .measure import (MeasurementError, check_inside, check_linear, count_edges, counted_charge,
                      error_pct, latched_word, logic_threshold, package, residual_gain,
                      rising_edges, settling_time, step, window)
from .sensor import EDGE, PULSE_WIDTH, Pulses

NS = 1e-9
TEST_CURRENT = 0.2e-6
LEAKAGE = 1e-9
RESET = 50 * NS

# calibration: residual gain from a 10 fC test charge with pumping held off
GAIN_TEST = (200 * NS, 50 * NS)
GAIN_BEFORE = (150 * NS, 198 * NS)
GAIN_AFTER = (350 * NS, 448 * NS)
GAIN_AT = 225 * NS

# calibration: single-package injections, one pump each, times from the slot's reset
# Each injection follows a CSA reset, because the gain test leaves the output on the
# threshold, and at the capacitor corners the package differs from the injected 20 fC by 12%,
# so injections in a row would walk the output out of its linear range.
PACKAGE_SLOT = 380 * NS
PACKAGE_LEAD = 150 * NS
PACKAGE_LENGTH = 100 * NS
PACKAGE_BEFORE = (-48 * NS, -2 * NS)
PACKAGE_AFTER = (170 * NS, 228 * NS)
INJECTIONS = 1

# block deck: `pump` rises 85 ns after the injection starts and stays high for three clock
# cycles, which is where the sequencer puts it at tt and ss_cold
PUMP_DELAY = 85 * NS
PUMP_WIDTH = 30 * NS


def pump_track(times, width=PUMP_WIDTH):
    """Active-low drive of the block deck's pump inverter, one pump at each time."""
    edges = [(0.0, 1)]
    for time in times:
        edges += [(time, 0), (time + width, 1)]
    return edges


class Calibration:
    """Gain test and single-package injections at the start of a run."""

    def __init__(self, injections):
        if injections < 1:
            raise ValueError("a calibration needs at least one package injection")
        self.slots = [450 * NS + k * PACKAGE_SLOT for k in range(injections)]
        self.starts = [slot + PACKAGE_LEAD for slot in self.slots]
        self.end = self.slots[-1] + PACKAGE_SLOT

    def resets(self):
        edges = [(0.0, 1), (RESET, 0)]
        for slot in self.slots:
            edges += [(slot, 1), (slot + RESET, 0)]
        return edges

    def channel_tracks(self):
        return {"rst": self.resets(), "rst_n": [(0.0, 0), (20 * NS, 1)],
                "enable": [(self.slots[0] + 90 * NS, 1), (self.end, 0)],
                "frame_end": [(0.0, 0)]}

    def block_tracks(self):
        return {"rst": self.resets(),
                "pump_b": pump_track([start + PUMP_DELAY for start in self.starts])}

    def pulses(self):
        pulses = Pulses()
        pulses.add_current(GAIN_TEST[0], GAIN_TEST[1], TEST_CURRENT)
        for start in self.starts:
            pulses.add_current(start, PACKAGE_LENGTH, TEST_CURRENT)
        return pulses

    def measure(self, waves, pulses):
        """Residual gain G (C/V) and mean package (C) of one run, with each package."""
        time, out = waves["time"], waves["out"]
        check_linear(time, out, GAIN_BEFORE[0], GAIN_AFTER[1])
        pump = logic_threshold(waves["pump"])
        if count_edges(time, waves["pump"], pump, 0.0, GAIN_AFTER[1]):
            raise MeasurementError("a pump fired while pumping was held off")
        test_charge = pulses.charge(GAIN_BEFORE[1], GAIN_AFTER[0])
        gain = residual_gain(test_charge, step(time, out, GAIN_BEFORE, GAIN_AFTER, GAIN_AT))

        packages = []
        for start in self.starts:
            before = (start + PACKAGE_BEFORE[0], start + PACKAGE_BEFORE[1])
            after = (start + PACKAGE_AFTER[0], start + PACKAGE_AFTER[1])
            check_linear(time, out, before[0], after[1])
            pumps = count_edges(time, waves["pump"], pump, before[1], after[1])
            if pumps != 1:
                raise MeasurementError(f"the injection at {start / NS:.0f} ns drew {pumps} pumps")
            # the step has the leakage drift removed, so only the pulse charge counts here
            injected = pulses.charge(before[1], after[0])
            output_step = step(time, out, before, after, start + PACKAGE_LENGTH / 2)
            packages.append(package(gain, injected, output_step))
        return gain, float(np.mean(packages)), packages


CALIBRATION = Calibration(INJECTIONS)


def settled_levels(waves):
    """Settled CSA output and threshold after the first calibration reset."""
    _, out = window(waves["time"], waves["out"], *GAIN_BEFORE)
    _, threshold = window(waves["time"], waves["vth"], *GAIN_BEFORE)
    return float(np.mean(out)), float(np.mean(threshold))


def leakage_charge(start, stop):
    return LEAKAGE * (stop - start)


# frame: 50 ns reset, baseline 100 ns after release, 5 us, pumping stops 60 ns before the end
FRAME_RESET = CALIBRATION.end + 10 * NS
BASELINE = FRAME_RESET + 150 * NS
FRAME_END = BASELINE + 5000 * NS
END_GUARD = 60 * NS

# count latch: `frame_end` high for three clock cycles from the end sample, read after it falls
LATCH_PULSE = 30 * NS
LATCH_READ = (FRAME_END + LATCH_PULSE + 5 * NS, FRAME_END + LATCH_PULSE + 10 * NS)
COUNT_BITS = [f"count_{bit}" for bit in range(12)]
FLAGS = ["overflow", "overrange"]

# CSA linear output range, the limits of its csa_range rows
SAMPLE_RANGE = (0.48, 1.05)


def frame_tracks():
    tracks = CALIBRATION.channel_tracks()
    tracks["rst"] += [(FRAME_RESET, 1), (FRAME_RESET + RESET, 0)]
    tracks["enable"] += [(BASELINE, 1), (FRAME_END - END_GUARD, 0)]
    tracks["frame_end"] += [(FRAME_END, 1), (FRAME_END + LATCH_PULSE, 0)]
    return tracks


def channel_frame_tracks():
    """Tracks of a channel deck that holds the frame alone.

    The calibration runs on the analog level beside it, so the channel sits in reset with its
    clock stopped until the frame reset, and the transient crosses that time in a few steps.
    """
    tracks = frame_tracks()
    tracks["rst"] = [(0.0, 1), (FRAME_RESET + RESET, 0)]
    tracks["enable"] = [(BASELINE, 1), (FRAME_END - END_GUARD, 0)]
    return tracks


# the clock of a channel frame starts with the frame reset, a few cycles before its release
CLOCK_START = FRAME_RESET


def frame_pulses(mean_current, seed):
    pulses = CALIBRATION.pulses()
    pulses.poisson(FRAME_RESET, FRAME_END + 10 * NS, mean_current, seed)
    return pulses


def frame_latch(waves, vdd, strobes):
    """Count, overflow and overrange flag that the count latch holds after `frame_end`.

    Below saturation the latch must hold exactly the `strobes` pump strobes of the frame, so a
    counter that never ran, missed a strobe or was not cleared is refused.
    """
    count = latched_word(waves, COUNT_BITS, *LATCH_READ, vdd)
    overflow, overrange = (latched_word(waves, [flag], *LATCH_READ, vdd) for flag in FLAGS)
    if count != min(strobes, 4095) or overflow != (count == 4095):
        raise MeasurementError(f"the count latch holds {count} (overflow {overflow}) after"
                               f" {strobes} pump strobes")
    return count, overflow, overrange


def frame_strobes(waves):
    """Pump strobes between the baseline and the end sample."""
    strobe = logic_threshold(waves["pump_strobe"])
    return count_edges(waves["time"], waves["pump_strobe"], strobe, BASELINE, FRAME_END)


def frame_samples(waves):
    """CSA output at the baseline and at the end sample."""
    if "time" not in waves or "out" not in waves:
        raise MeasurementError("the frame has no CSA output waveform")
    time, out = waves["time"], waves["out"]
    if len(time) < 2 or not time[0] <= BASELINE or not time[-1] >= FRAME_END:
        raise MeasurementError("the CSA output does not span the baseline and the end sample")
    return float(np.interp(BASELINE, time, out)), float(np.interp(FRAME_END, time, out))


def check_samples(samples, overrange, limits=SAMPLE_RANGE):
    """Refuse a baseline or end sample outside the CSA's linear range unless the frame is flagged."""
    if overrange not in (0, 1):
        raise MeasurementError(f"the overrange flag reads {overrange!r}, not 0 or 1")
    if len(samples) != 2:
        raise MeasurementError(f"a frame has a baseline and an end sample, not {len(samples)}")
    if overrange:
        return
    for name, level in zip(["the baseline", "the end sample"], samples):
        check_inside(level, *limits, f"{name} of a frame without the overrange flag")


def frame_error(waves, pulses, gain, package_charge, pumps, overrange):
    """Counted against injected charge over the frame, in percent, with its parts.

    A sample outside the CSA's linear range is refused unless the latched flag is set.
    """
    baseline, end = frame_samples(waves)
    check_samples((baseline, end), overrange)
    counted = counted_charge(pumps, package_charge, gain, end - baseline)
    injected = frame_injected(pulses)
    return error_pct(counted, injected), counted, injected


def frame_injected(pulses):
    """Sensor charge between the baseline and the end sample, leakage included."""
    return pulses.charge(BASELINE, FRAME_END) + leakage_charge(BASELINE, FRAME_END)


# late burst: a 1 us frame from a reset, with one burst 250 ns before its end sample
LATE_BASELINE = RESET + 100 * NS
LATE_END = LATE_BASELINE + 1000 * NS
LATE_LEAD = 250 * NS
LATE_READ = (LATE_END + LATCH_PULSE + 5 * NS, LATE_END + LATCH_PULSE + 10 * NS)


def late_tracks():
    return {"rst": [(0.0, 1), (RESET, 0)], "rst_n": [(0.0, 0), (20 * NS, 1)],
            "enable": [(LATE_BASELINE, 1), (LATE_END - END_GUARD, 0)],
            "frame_end": [(0.0, 0), (LATE_END, 1), (LATE_END + LATCH_PULSE, 0)]}


def late_pulses(charge):
    pulses = Pulses()
    pulses.add(LATE_END - LATE_LEAD, PULSE_WIDTH - EDGE, charge)
    return pulses


def late_latch(waves, vdd):
    """Count and overrange flag latched after the late burst.

    The latch must hold exactly the frame's strobes, so a counter that never ran is refused.
    """
    strobe = logic_threshold(waves["pump_strobe"])
    strobes = count_edges(waves["time"], waves["pump_strobe"], strobe, LATE_BASELINE, LATE_END)
    count = latched_word(waves, COUNT_BITS, *LATE_READ, vdd)
    overrange = latched_word(waves, ["overrange"], *LATE_READ, vdd)
    if count != strobes:
        raise MeasurementError(f"the count latch holds {count} after {strobes} pump strobes")
    return count, overrange


# count: ten reference packages at 0.2 uA from a reset baseline, read 200 ns after the input
COUNT_BASELINE = RESET + 100 * NS
COUNT_START = COUNT_BASELINE + 50 * NS
COUNT_READ_DELAY = 200 * NS


def count_tracks():
    return {"rst": [(0.0, 1), (RESET, 0)], "rst_n": [(0.0, 0), (20 * NS, 1)],
            "enable": [(COUNT_BASELINE, 1)], "frame_end": [(0.0, 0)]}


def count_pulses(reference, packages):
    """The input for `packages` reference packages, and the time at which N is read."""
    if reference <= 0:
        raise MeasurementError(f"a reference package of {reference:g} C cannot be counted")
    length = packages * reference / TEST_CURRENT
    pulses = Pulses()
    pulses.add_current(COUNT_START, length, TEST_CURRENT)
    return pulses, COUNT_START + length + COUNT_READ_DELAY


def count_error(waves, pulses, reference, read):
    """Pumps counted up to `read` less the injected charge in reference packages.

    Also returns the pumps, the injected charge and the CSA output change over the count.
    """
    time = waves["time"]
    strobe = logic_threshold(waves["pump_strobe"])
    pumps = count_edges(time, waves["pump_strobe"], strobe, COUNT_BASELINE, read)
    injected = pulses.charge(COUNT_BASELINE, read) + leakage_charge(COUNT_BASELINE, read)
    residual = np.interp(read, time, waves["out"]) - np.interp(COUNT_BASELINE, time, waves["out"])
    return pumps - injected / reference, pumps, injected, float(residual)


# CSA linear range: a rise to about 0.9 V, a 0.1 uA fall through the bottom, a reset, and a
# 0.2 uA rise through the top, as csa_tb measures it
RANGE_FILL = (150 * NS, 150 * NS)
RANGE_FALL = (320 * NS, 600 * NS)
RANGE_RESET = 950 * NS
RANGE_RISE = (1100 * NS, 500 * NS)
RANGE_FALL_CURRENT = 0.1e-6
RANGE_LENGTH = 1610 * NS


def range_tracks(start):
    """Resets of the range ramps that follow a calibration ending at `start`."""
    return [(start, 1), (start + RESET, 0), (start + RANGE_RESET, 1),
            (start + RANGE_RESET + RESET, 0)]


def range_pulses(start, pulses):
    """Add the sensor's rises to `pulses`; return the source line of the fall."""
    pulses.add_current(start + RANGE_FILL[0], RANGE_FILL[1], TEST_CURRENT)
    pulses.add_current(start + RANGE_RISE[0], RANGE_RISE[1], TEST_CURRENT)
    begin = start + RANGE_FALL[0]
    end = begin + RANGE_FALL[1]
    # a current into the input takes the output down, as a pump does
    points = [(0.0, 0.0), (begin, 0.0), (begin + EDGE, RANGE_FALL_CURRENT),
              (end, RANGE_FALL_CURRENT), (end + EDGE, 0.0)]
    return "ifall 0 in pwl(" + " ".join(f"{time:.6e} {current:.4e}" for time, current in points) + ")"


def range_windows(start):
    """Falling and rising windows of the range ramps, each clear of its own edges."""
    falling = (start + RANGE_FALL[0] + 20 * NS, start + RANGE_FALL[0] + RANGE_FALL[1])
    rising = (start + RANGE_RISE[0] + 20 * NS, start + RANGE_RISE[0] + RANGE_RISE[1])
    return falling, rising


# pump cycle: ten injections from the baseline that stop just after the threshold crossing
# Each slot starts with a CSA reset, so every injection starts from the same settled baseline
# and the crossing walks through the clock period in 1 ns steps. The injected charge takes the
# output 20 mV past the threshold, so the comparator fires whatever its offset, and the input
# current stops before the dump, so only leakage flows while the output settles.
CYCLE_SLOTS = [100 * NS + k * 301 * NS for k in range(10)]
CYCLE_INJECTION = 100 * NS
CYCLE_OVERDRIVE = 20e-3
CYCLE_END = CYCLE_SLOTS[-1] + 301 * NS


def cycle_tracks():
    resets = [(0.0, 1), (50 * NS, 0)]
    for slot in CYCLE_SLOTS:
        resets += [(slot, 1), (slot + 40 * NS, 0)]
    return {"rst": resets, "rst_n": [(0.0, 0), (20 * NS, 1)], "enable": [(60 * NS, 1)],
            "frame_end": [(0.0, 0)]}


def cycle_pulses(gain, baseline, threshold):
    """Injections that take the settled baseline CYCLE_OVERDRIVE past the threshold."""
    charge = gain * (threshold - baseline + CYCLE_OVERDRIVE)
    if charge <= 0:
        raise MeasurementError("the baseline sits above the threshold")
    pulses = Pulses()
    for slot in CYCLE_SLOTS:
        pulses.add_current(slot + CYCLE_INJECTION, charge / TEST_CURRENT, TEST_CURRENT)
    return pulses


def pump_cycles(waves, pulses, tolerance, linear):
    """Threshold crossing to settled output, and input current after the crossing, per slot.

    A slot whose settled output lies outside the CSA's linear range (`linear`, low and high)
    is refused, because there the output settles onto the CSA's limit and not onto its
    charge-balance value.
    """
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
        _, settled = window(time, out, *final)
        check_inside(float(np.mean(settled)), *linear,
                     f"the output settled after the injection at {start / NS:.0f} ns")
        cycles.append(settling_time(time, out, inside[0], tolerance, final))
        after.append(start + length + 2 * EDGE - inside[0])
    return cycles, after
