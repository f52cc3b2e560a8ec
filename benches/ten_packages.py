#!/usr/bin/env python3
"""Tulpix ten-package bench: ten of the instance's own packages at 0.2 uA, counted."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, protocol  # noqa: E402
from tulpix.measure import count_edges  # noqa: E402

NS = protocol.NS
PACKAGES = 10


def measure():
    # the package of this instance sets the length of the injection, so it is measured first
    pulses = protocol.calibration_pulses()
    waves, cpu_first = bench.run("ten_packages_calibration", protocol.CALIBRATION_TRACKS,
                                 pulses, protocol.CALIBRATION_END)
    _, first_package, _ = protocol.calibrate(waves, pulses)

    start = protocol.BASELINE + 50 * NS
    length = PACKAGES * first_package / protocol.TEST_CURRENT
    read = start + length + 200 * NS
    pulses = protocol.calibration_pulses()
    pulses.add_current(start, length, protocol.TEST_CURRENT)
    tracks = protocol.frame_tracks()
    tracks["enable"][-1] = (read + 100 * NS, 0)
    waves, cpu = bench.run("ten_packages", tracks, pulses, read + 10 * NS)
    _, package, _ = protocol.calibrate(waves, pulses)

    pumps = count_edges(waves["time"], waves["pump_strobe"], protocol.strobe_threshold(waves),
                        protocol.BASELINE, read)
    injected = pulses.charge(protocol.BASELINE, read) + protocol.leakage_charge(protocol.BASELINE, read)
    error = pumps - injected / package
    return {
        "count_error_packages": abs(error),
        "pumps": pumps,
        "injected_packages": injected / package,
        "package_fc": package * 1e15,
        "cpu_s": cpu_first + cpu,
    }


if __name__ == "__main__":
    sys.exit(bench.serve("ten_packages", measure))
