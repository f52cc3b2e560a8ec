#!/usr/bin/env python3
"""Tulpix pump-cycle bench: ten injections walking the threshold crossing through the clock period."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, protocol  # noqa: E402
from tulpix.measure import worst  # noqa: E402


def measure():
    # the instance's gain, baseline and package size the injections and the 1% window
    pulses = protocol.calibration_pulses()
    waves, cpu_first = bench.run("pump_cycle_calibration", protocol.CALIBRATION_TRACKS,
                                 pulses, protocol.CALIBRATION_END)
    gain, package, _ = protocol.calibrate(waves, pulses)
    baseline, threshold = protocol.settled_levels(waves)

    pulses = protocol.cycle_pulses(gain, baseline, threshold)
    waves, cpu = bench.run("pump_cycle", protocol.cycle_tracks(), pulses,
                           protocol.CYCLE_SLOTS[-1] + 301 * protocol.NS)
    cycles, after = protocol.pump_cycles(waves, pulses, 0.01 * package / gain)
    return {
        "cycle_ns": worst(cycles) * 1e9,
        "shortest_cycle_ns": min(cycles) * 1e9,
        "input_after_crossing_ns": worst(after) * 1e9,
        "cpu_s": cpu_first + cpu,
    }


if __name__ == "__main__":
    sys.exit(bench.serve("pump_cycle", measure))
