"""Parameters of the real-number model from a block run, and runs of the model in Icarus."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import bench, protocol
from .measure import (MeasurementError, counted_charge, falling_edges, first_after,
                      logic_threshold, one_pole_step, rising_edges, window)
from .protocol import NS, RESET, TEST_CURRENT
from .sensor import EDGE, PULSE_WIDTH, Pulses

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ["pump_ctrl.sv", "frame_counter.sv", "tulpix_logic.sv"]]
SOURCES += [ROOT / "model" / name for name in [
    "sensor_model.sv", "csa_model.sv", "comparator_model.sv", "level_model.sv", "pump_model.sv",
    "tulpix_model.sv", "pump_clock.sv", "model_run.sv"]]
KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
UNITS = {"gain": "fc_per_v", "package": "fc", "baseline": "v", "threshold": "v", "tau": "ns",
         "dump_delay": "ns", "rise_delay": "ns", "fall_delay": "ns", "clip_low": "v",
         "clip_high": "v", "span": "v", "input_resistance": "v_per_ua",
         "input_capacitance": "ff", "open_loop_gain": "v_per_v", "input_floor": "v",
         "level_threshold": "v", "level_rise_delay": "ns", "level_fall_delay": "ns"}
PROBES = dict(bench.BLOCK_PROBES, input="v(in)", reference="v(xanalog.vp)", above="v(above)")
PARAMETERS = list(UNITS)

# block run after the calibration, times from its end
# 40 fC from a reset baseline puts the output one and a half packages over the threshold, so
# the first pump (no input flowing) gives the settling and the second the comparator's fall.
CROSS_START = 150 * NS
CROSS_LENGTH = 200 * NS
PUMPS = [450 * NS, 600 * NS]
HIGH_RESET = 750 * NS
HIGH_INPUT = (900 * NS, 600 * NS, 0.6e-6)
LOW_RESET = 1550 * NS
LOW_INPUT = (1700 * NS, 400 * NS, 0.2e-6)
BURST_RESET = 2150 * NS
BURST = (2300 * NS, 1.5e-12)
PLATEAU = 50 * NS
SAG = (250 * NS, 340 * NS)
SETTLED = (400 * NS, 445 * NS)
FLOODED = (1250 * NS, 1450 * NS)
CLAMPED = (2360 * NS, 2450 * NS)
# level detector: from a reset, a fast fill to about 0.95 V, then 20 nA up through the
# threshold and 20 nA back down, slow enough that the detector lags by a few mV either way
LEVEL_RESET = 2500 * NS
LEVEL_FILL = (2600 * NS, 180 * NS, 0.2e-6)
LEVEL_RAMP = (2780 * NS, 1100 * NS, 20e-9)
LEVEL_BACK = (3880 * NS, 1100 * NS, 20e-9)
LENGTH = 5000 * NS


def block_sequence(start):
    """Tracks, pulses and extra source lines of the block run."""
    calibration = protocol.CALIBRATION
    tracks = calibration.block_tracks()
    tracks["rst"] += [(start, 1), (start + RESET, 0), (start + HIGH_RESET, 1),
                      (start + HIGH_RESET + RESET, 0), (start + LOW_RESET, 1),
                      (start + LOW_RESET + RESET, 0), (start + BURST_RESET, 1),
                      (start + BURST_RESET + RESET, 0), (start + LEVEL_RESET, 1),
                      (start + LEVEL_RESET + RESET, 0)]
    tracks["pump_b"] += protocol.pump_track([start + time for time in PUMPS])[1:]
    pulses = calibration.pulses()
    pulses.add_current(start + CROSS_START, CROSS_LENGTH, TEST_CURRENT)
    pulses.add_current(start + HIGH_INPUT[0], HIGH_INPUT[1], HIGH_INPUT[2])
    # a burst that takes the input down to where its junctions conduct
    pulses.add(start + BURST[0], PULSE_WIDTH - EDGE, BURST[1])
    pulses.add_current(start + LEVEL_FILL[0], LEVEL_FILL[1], LEVEL_FILL[2])
    pulses.add_current(start + LEVEL_RAMP[0], LEVEL_RAMP[1], LEVEL_RAMP[2])
    # a current into the input takes the output down, as a pump does
    points = [(0.0, 0.0)]
    for begin, length, current in [LOW_INPUT, LEVEL_BACK]:
        begin += start
        points += [(begin, 0.0), (begin + EDGE, current), (begin + length, current),
                   (begin + length + EDGE, 0.0)]
    fall = "ilow 0 in pwl(" + " ".join(f"{time:.6e} {value:.4e}" for time, value in points) + ")"
    return tracks, pulses, fall


def block_parameters(waves, pulses, start):
    """Model parameters in ns, fC and V from the block run's waveforms."""
    calibration = protocol.CALIBRATION
    gain, package, _ = calibration.measure(waves, pulses)
    time, out, vth = waves["time"], waves["out"], waves["vth"]
    baseline, threshold = protocol.settled_levels(waves)
    # the settled level carries the leakage since the release of the first reset
    settle = np.mean(protocol.GAIN_BEFORE) - RESET
    baseline -= protocol.LEAKAGE * settle / gain

    comp_level = logic_threshold(waves["comp"])
    pump_level = logic_threshold(waves["pump"])
    crossing = first_after(rising_edges(time, out - vth, 0.0), start + CROSS_START,
                           "threshold crossing")
    rise = first_after(rising_edges(time, waves["comp"], comp_level), crossing,
                       "comparator rise") - crossing

    first_pump = first_after(rising_edges(time, waves["pump"], pump_level),
                             start + PUMPS[0] - 5 * NS, "pump")
    dump_delay, tau = one_pole_step(time, out, first_pump,
                                    (first_pump - 30 * NS, first_pump - 2 * NS),
                                    (first_pump + 100 * NS, first_pump + 140 * NS))
    second_pump = first_after(rising_edges(time, waves["pump"], pump_level),
                              start + PUMPS[1] - 5 * NS, "pump")
    falling = first_after(falling_edges(time, out - vth, 0.0), second_pump, "falling crossing")
    fall = first_after(falling_edges(time, waves["comp"], comp_level), falling,
                       "comparator fall") - falling

    # input node: its sag with current, with the output and with a clipped output's charge
    def mean(name, span):
        return float(np.mean(window(time, waves[name], start + span[0], start + span[1])[1]))

    _, settled_input = window(time, waves["input"], *protocol.GAIN_BEFORE)
    settled_input = float(np.mean(settled_input))
    risen = mean("out", SETTLED) - baseline
    open_loop_gain = risen / (settled_input - mean("input", SETTLED))
    sag = settled_input - mean("input", SAG) - (mean("out", SAG) - baseline) / open_loop_gain
    flood_time, flood = window(time, waves["input"], start + FLOODED[0], start + FLOODED[1])
    fall_rate = -np.polyfit(flood_time, flood, 1)[0]
    if open_loop_gain <= 0 or sag <= 0 or fall_rate <= 0:
        raise MeasurementError("the CSA input does not move as a loop with finite gain does")

    level, level_rise, level_fall = level_parameters(time, out, waves["above"], start)
    high_end = start + HIGH_INPUT[0] + HIGH_INPUT[1]
    low_end = start + LOW_INPUT[0] + LOW_INPUT[1]
    _, high = window(time, out, high_end - PLATEAU, high_end)
    _, low = window(time, out, low_end - PLATEAU, low_end)
    figures = {
        "gain": gain * 1e15, "package": package * 1e15, "baseline": baseline,
        "threshold": threshold, "tau": tau / NS, "dump_delay": dump_delay / NS,
        "rise_delay": rise / NS, "fall_delay": fall / NS,
        "clip_low": float(np.mean(low)), "clip_high": float(np.mean(high)),
        "span": mean("reference", SETTLED) - settled_input,
        "input_resistance": sag / (TEST_CURRENT * 1e6),
        "input_capacitance": HIGH_INPUT[2] / fall_rate * 1e15,
        "open_loop_gain": open_loop_gain,
        "input_floor": settled_input - mean("input", CLAMPED),
        "level_threshold": level,
        "level_rise_delay": level_rise / NS,
        "level_fall_delay": level_fall / NS,
    }
    for name in ["tau", "rise_delay", "fall_delay", "level_rise_delay", "level_fall_delay"]:
        if not 0.0 < figures[name] < 100.0:
            raise MeasurementError(f"{name} of {figures[name]:g} ns is not a delay of this channel")
    if not 0.0 < figures["input_floor"] < 2.0:
        raise MeasurementError(f"the input fell {figures['input_floor']:g} V under a burst")
    if not figures["clip_low"] < baseline < threshold < level < figures["clip_high"]:
        raise MeasurementError("the clip levels do not enclose the baseline and both thresholds")
    return figures


def level_parameters(time, out, above, start):
    """Threshold (V) and rising and falling delays (s) of the level detector in the block run.

    The threshold is the mean of the CSA output at the detector's rise on the slow ramp up and
    at its fall on the ramp down, so the lag of either cancels. The delays run from the output's
    crossing of that threshold after the burst and after the reset that ends it.
    """
    level = logic_threshold(above)
    rise = first_after(rising_edges(time, above, level), start + LEVEL_RAMP[0],
                       "detector rise on the slow ramp")
    fall = first_after(falling_edges(time, above, level), start + LEVEL_BACK[0],
                       "detector fall on the slow ramp")
    if rise > start + LEVEL_BACK[0] or fall > start + LENGTH:
        raise MeasurementError("the level detector did not switch on the slow ramps")
    threshold = 0.5 * (np.interp(rise, time, out) + np.interp(fall, time, out))
    burst = first_after(rising_edges(time, out, threshold), start + BURST[0], "burst crossing")
    rise_delay = first_after(rising_edges(time, above, level), burst,
                             "detector rise after the burst") - burst
    reset = first_after(falling_edges(time, out, threshold), start + CLAMPED[1],
                        "reset crossing")
    fall_delay = first_after(falling_edges(time, above, level), reset,
                             "detector fall after the reset") - reset
    return threshold, rise_delay, fall_delay


def run_block(workdir=None, name="model_parameters", lines=(), watch=None):
    """The block run at the bench's corner; returns the parameters and its CPU seconds.

    `lines` go into the deck, and the net `watch` is written beside the probes as "watch".
    """
    start = protocol.CALIBRATION.end
    tracks, pulses, fall = block_sequence(start)
    probes = dict(PROBES, watch=f"v({watch})") if watch else PROBES
    waves, cpu = bench.run_block(name, tracks, pulses, start + LENGTH, workdir=workdir,
                                 lines=[fall, *lines], probes=probes)
    return block_parameters(waves, pulses, start), cpu


def write_pulses(path, pulses):
    """Pulse list of the sensor model: start and flat length in ns, charge in fC."""
    order = np.argsort(pulses.starts, kind="stable")
    with open(path, "w") as stream:
        for index in order:
            stream.write(f"{pulses.starts[index] / NS:.6f} {pulses.lengths[index] / NS:.6f}"
                         f" {pulses.charges[index] * 1e15:.9f}\n")


def write_tracks(path, tracks, samples):
    """Track edges and output samples of the model run, in time order."""
    events = []
    for name, edges in tracks.items():
        for time, level in edges:
            events.append((max(time, 0.0), f"{name} {int(level)}"))
    events += [(time, "sample") for time in samples]
    events.sort(key=lambda event: event[0])
    with open(path, "w") as stream:
        for time, text in events:
            stream.write(f"{time / NS:.4f} {text}\n")


def compile_model(workdir):
    kit = Path(os.environ["PDK_ROOT"]) / KIT_MODELS
    program = Path(workdir) / "tulpix_model.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(program),
               str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v"), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not program.exists():
        raise MeasurementError(f"iverilog failed on the model: {result.stderr.strip()[:400]}")
    return program


def parse_run(text, samples):
    """Output samples and latched figures that a model run prints."""
    found = re.findall(r"^sample\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != len(samples):
        raise MeasurementError(f"the model printed {len(found)} samples, not {len(samples)}")
    values = []
    for (when, value), expected in zip(found, samples):
        try:
            when, value = float(when), float(value)
        except ValueError as error:
            raise MeasurementError(f"unreadable model sample {when} {value}") from error
        if abs(when - expected / NS) > 1e-3 or not np.isfinite(value):
            raise MeasurementError(f"model sample at {when} ns, expected {expected / NS:.4f} ns")
        values.append(value)
    figures = {}
    for name in ["strobes", "count", "overflow", "overrange"]:
        matches = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(matches) != 1 or not re.fullmatch(r"\d+", matches[0]):
            raise MeasurementError(f"the model printed {name} as {matches}")
        figures[name] = int(matches[0])
    peak = re.findall(r"^peak = (\S+)\s*$", text, re.MULTILINE)
    try:
        figures["peak"] = float(peak[0]) if len(peak) == 1 else float("nan")
    except ValueError:
        figures["peak"] = float("nan")
    if not np.isfinite(figures["peak"]):
        raise MeasurementError(f"the model printed its peak output as {peak}")
    return values, figures


def run_model(parameters, pulses, tracks, samples, stop, workdir, program=None):
    """Run the model on the bench's pulses and tracks; returns samples and latched figures."""
    workdir = Path(workdir)
    program = program or compile_model(workdir)
    pulse_file = workdir / "model_pulses.txt"
    track_file = workdir / "model_tracks.txt"
    write_pulses(pulse_file, pulses)
    write_tracks(track_file, tracks, samples)
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
    arguments = [f"+{name}={parameters[name]:.9g}" for name in PARAMETERS]
    arguments += [f"+leakage={protocol.LEAKAGE * 1e6:.9g}", f"+pulses={pulse_file}",
                  f"+tracks={track_file}", f"+stop={stop / NS:.4f}"]
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True,
                            text=True, cwd=workdir)
    (workdir / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"the model run failed (exit {result.returncode})")
    return parse_run(result.stdout, samples)


def frame(parameters, pulses, workdir, program=None, calibration=None):
    """The model's counted charge (C) over the frame, read as the transistors' is, with its count.

    The count and the residual are read with the gain and package of `calibration`, which are
    the frame's own parameters unless given.
    """
    tracks = protocol.frame_tracks()
    samples = [protocol.BASELINE, protocol.FRAME_END]
    values, latched = run_model(parameters, pulses, tracks, samples, protocol.LATCH_READ[1],
                                workdir, program)
    calibration = calibration or parameters
    counted = counted_charge(latched["count"], calibration["package"] * 1e-15,
                             calibration["gain"] * 1e-15, values[1] - values[0])
    return counted, latched


def agreement_pct(modelled, counted):
    """Model counted charge against transistor counted charge, in percent of the latter."""
    if counted <= 0:
        raise MeasurementError("the transistors counted no charge")
    return 100.0 * abs(modelled - counted) / counted
