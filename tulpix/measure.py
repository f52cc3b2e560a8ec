"""Figures of the Tulpix channel from transient waveforms."""

import re

import numpy as np

LINEAR_LOW = 0.5
LINEAR_HIGH = 0.8


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked for."""


def load_wrdata(path, names):
    """Read an ngspice wrdata file whose vectors are `names`, all on one time scale."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {table.shape} values, not {len(names)} vectors")
    time = table[:, 0]
    for column in range(0, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise MeasurementError(f"{path}: the vectors are not on one time scale")
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time does not increase or a value is not finite")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def window(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {start:g} s and {stop:g} s")
    return time[inside], values[inside]


def driver_power(time, current, supply, start, stop):
    """Mean power that a CMOS driver of a source's swing would draw from its supply.

    The driver's supply gives every charge that leaves the source's positive terminal, and
    the charge that comes back goes to ground. ngspice gives a source's current flowing into
    its positive terminal, so the charge that leaves is the negative part.
    """
    if len(time) != len(current):
        raise MeasurementError("a source's time and current differ in length")
    inside_time, inside_current = window(time, current, start, stop)
    leaving = np.clip(-inside_current, 0.0, None)
    return float(supply * np.trapezoid(leaving, inside_time) / (inside_time[-1] - inside_time[0]))


def line_fit(time, values, start, stop):
    """Slope and intercept of a straight line through a window."""
    inside_time, inside_values = window(time, values, start, stop)
    slope, intercept = np.polyfit(inside_time, inside_values, 1)
    return slope, intercept


def step(time, values, before, after, at):
    """Output step at time `at` between two settled windows, drift removed.

    The drift (leakage) is taken from the settled window after the step, which is
    the longer one, and extended back over the step.
    """
    slope, intercept = line_fit(time, values, *after)
    settled_after = slope * at + intercept
    before_time, before_values = window(time, values, *before)
    settled_before = np.mean(before_values - slope * (before_time - at))
    return settled_after - settled_before


def check_linear(time, values, start, stop, low=LINEAR_LOW, high=LINEAR_HIGH):
    """Refuse a calibration whose output left the linear range."""
    _, inside = window(time, values, start, stop)
    if inside.min() < low or inside.max() > high:
        raise MeasurementError(
            f"output left {low} V to {high} V ({inside.min():.3f} V to {inside.max():.3f} V)"
            f" between {start * 1e9:.0f} ns and {stop * 1e9:.0f} ns")


def check_inside(value, low, high, what):
    if not low <= value <= high:
        raise MeasurementError(f"{what} at {value:.4f} V, outside the CSA's linear range"
                               f" of {low:.4f} V to {high:.4f} V")


def rising_edges(time, values, threshold):
    """Times at which a waveform rises through a threshold, interpolated."""
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, values, threshold):
    """Times at which a waveform falls through a threshold, interpolated."""
    return rising_edges(time, -np.asarray(values), -threshold)


def first_after(edges, start, what):
    later = edges[edges > start]
    if len(later) == 0:
        raise MeasurementError(f"no {what} after {start * 1e9:.0f} ns")
    return float(later[0])


def one_pole_step(time, values, edge, before, after):
    """Delay from `edge` and time constant of a settled step between two windows.

    The step is taken as one pole starting after a delay, so the times at which half and a
    tenth of it remain give the time constant (their gap over ln 5) and the delay.
    """
    _, start = window(time, values, *before)
    _, final = window(time, values, *after)
    start, final = float(np.mean(start)), float(np.mean(final))
    size = start - final
    if abs(size) < 1e-3:
        raise MeasurementError(f"no step after {edge * 1e9:.0f} ns")
    remaining = (values - final) / size
    half = first_after(falling_edges(time, remaining, 0.5), edge, "half-way point of the step")
    tenth = first_after(falling_edges(time, remaining, 0.1), half, "tenth of the step")
    tau = (tenth - half) / np.log(5.0)
    return half - tau * np.log(2.0) - edge, tau


def count_edges(time, values, threshold, start, stop):
    edges = rising_edges(time, values, threshold)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def logic_threshold(values, lowest=0.5):
    """Half the high level of a logic signal, refusing one that never rose."""
    high = float(np.max(values))
    if not np.isfinite(high) or high < lowest:
        raise MeasurementError(f"a logic signal never rose above {lowest} V")
    return 0.5 * high


def held_bit(values, vdd, name, margin=0.2):
    """0 or 1 for a logic waveform held at one rail, refusing one that is anywhere else."""
    if not vdd > 0:
        raise MeasurementError(f"a supply of {vdd} V cannot judge {name}")
    if np.all(values < margin * vdd):
        return 0
    if np.all(values > (1 - margin) * vdd):
        return 1
    raise MeasurementError(f"{name} is not held at a rail ({np.min(values):.3f} V to"
                           f" {np.max(values):.3f} V)")


def latched_word(waves, names, start, stop, vdd):
    """Unsigned word from the logic waveforms `names`, least significant bit first.

    Every bit must stay at one rail from `start` to `stop`, so an unknown bit, which the
    bridges put at half the supply, or one that moves in the window, refuses the word.
    """
    if not names:
        raise MeasurementError("a word needs at least one bit")
    word = 0
    for position, name in enumerate(names):
        if name not in waves:
            raise MeasurementError(f"no waveform of {name}")
        _, values = window(waves["time"], waves[name], start, stop)
        word |= held_bit(values, vdd, name) << position
    return word


def residual_gain(charge, output_step):
    """Residual gain G in C/V from a positive test charge and its output step."""
    if charge <= 0:
        raise MeasurementError("the test charge must be positive")
    if output_step <= 0:
        raise MeasurementError(f"a positive test charge gave an output step of {output_step:g} V")
    return charge / output_step


def package(gain, injected, output_step):
    """Charge of one pump from an injection that drew exactly one pump.

    The output moves by the injected charge less the package, so the package is the
    injected charge less G times the settled output step.
    """
    return injected - gain * output_step


def counted_charge(pumps, package_charge, gain, residual_step):
    return pumps * package_charge + gain * residual_step


def error_pct(counted, injected):
    if injected <= 0:
        raise MeasurementError("no charge was injected")
    return 100.0 * (counted - injected) / injected


def settling_time(time, values, start, tolerance, final_window):
    """Time after `start` at which the output stays within `tolerance` of its final line."""
    slope, intercept = line_fit(time, values, *final_window)
    inside = (time >= start) & (time <= final_window[1])
    error = np.abs(values[inside] - (slope * time[inside] + intercept))
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(error):
        raise MeasurementError("the output never settled inside its window")
    return float(time[inside][last + 1] - start)


def worst(values):
    """Largest of several figures, refusing an empty or unfinished list."""
    values = list(values)
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("no figure, or one that is not finite")
    return max(values)


def linear_range(time, values, falling, rising, bands=((0.50, 0.56), (0.85, 0.95)),
                 bend=0.01, grid=2e-9, span=20e-9):
    """Bottom and top of the CSA's linear output range from a falling and a rising ramp.

    Each end is the output level nearest to its reference band at which the ramp's slope
    has fallen by `bend` below the mean slope inside that band. The slope is taken over
    `span` on a uniform `grid`, so that time-step noise stays well below the 1% that marks
    an end.
    """
    # Each band starts at least 140 mV from the 0.7 V threshold, because the comparator's
    # input kick when it trips bends the slope by about 2% for the next 100 ns.
    ends = []
    steps = int(round(span / grid))
    for (start, stop), (band_low, band_high), sign in zip((falling, rising), bands, (-1, 1)):
        ramp_time, ramp = window(time, values, start, stop)
        uniform = np.arange(ramp_time[0], ramp_time[-1], grid)
        if len(uniform) <= steps:
            raise MeasurementError(f"the ramp from {start * 1e9:.0f} ns is shorter than"
                                   f" {span * 1e9:.0f} ns")
        level = np.interp(uniform, ramp_time, ramp)
        slope = (level[steps:] - level[:-steps]) / span * sign
        ramp = (level[steps:] + level[:-steps]) / 2
        in_band = (ramp > band_low) & (ramp < band_high)
        if np.count_nonzero(in_band) < 2:
            raise MeasurementError(f"the ramp from {start * 1e9:.0f} ns never crossed"
                                   f" {band_low} V to {band_high} V")
        reference = np.mean(slope[in_band])
        if reference <= 0:
            raise MeasurementError(f"the ramp from {start * 1e9:.0f} ns runs the wrong way")
        beyond = ramp < band_low if sign < 0 else ramp > band_high
        bent = beyond & (slope < (1 - bend) * reference)
        if not np.any(bent):
            raise MeasurementError(f"the ramp from {start * 1e9:.0f} ns never left the"
                                   " linear range")
        ends.append(float(np.max(ramp[bent]) if sign < 0 else np.min(ramp[bent])))
    return ends[0], ends[1]


def check_event_log(text):
    """Refuse an ngspice log in which an XSPICE instance or its co-simulation complained.

    A d_cosim instance whose simulation fails to load keeps its outputs at 0 and ngspice
    still exits 0, so a silent log is the only sign that the counter ran.
    """
    complaints = re.findall(r"^(?:Instance: .*Message: .*|.*Unable to open input file.*"
                            r"|Cannot open shared library.*)$", text, re.MULTILINE)
    if complaints:
        raise MeasurementError("; ".join(" ".join(line.split()) for line in complaints))


def logged_value(text, name):
    """The one number that a log prints as "name = value"."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the log prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasurementError(f"the log prints {name} as {found[0]!r}") from error
    if not np.isfinite(value):
        raise MeasurementError(f"the log prints {name} as {found[0]}")
    return value
