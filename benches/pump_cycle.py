#!/usr/bin/env python3
"""Tulpix pump-cycle bench: ten injections walking the threshold crossing through the clock period."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, protocol  # noqa: E402
from tulpix.measure import linear_range, worst  # noqa: E402


def block_levels():
    """Gain, baseline, threshold and package, then the CSA's linear range, on the analog level."""
    calibration = protocol.CALIBRATION
    pulses = calibration.pulses()
    fall = protocol.range_pulses(calibration.end, pulses)
    tracks = calibration.block_tracks()
    tracks["rst"] += protocol.range_tracks(calibration.end)
    waves, cpu = bench.run_block("pump_cycle_levels", tracks, pulses,
                                 calibration.end + protocol.RANGE_LENGTH, lines=[fall])
    gain, package, _ = calibration.measure(waves, pulses)
    baseline, threshold = protocol.settled_levels(waves)
    linear = linear_range(waves["time"], waves["out"], *protocol.range_windows(calibration.end))
    return gain, package, baseline, threshold, linear, cpu


def measure():
    gain, package, baseline, threshold, linear, cpu_levels = block_levels()
    pulses = protocol.cycle_pulses(gain, baseline, threshold)
    # The settled band is 2 mV wide, so 2e-4 keeps the crossing of its edge well inside a
    # time step, and saves a fifth of the run.
    waves, cpu = bench.run("pump_cycle", protocol.cycle_tracks(), pulses, protocol.CYCLE_END,
                           reltol=2e-4)
    cycles, after = protocol.pump_cycles(waves, pulses, 0.01 * package / gain, linear)
    return {
        "cycle_ns": worst(cycles) * 1e9,
        "shortest_cycle_ns": min(cycles) * 1e9,
        "input_after_crossing_ns": worst(after) * 1e9,
        "out_low_v": linear[0],
        "out_high_v": linear[1],
        "cpu_s": cpu_levels + cpu,
    }


if __name__ == "__main__":
    sys.exit(bench.serve("pump_cycle", measure))
