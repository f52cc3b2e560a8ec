#!/usr/bin/env python3
"""Tulpix package bench: the calibration alone, four pumps each after one package of input."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, protocol  # noqa: E402


def measure():
    pulses = protocol.calibration_pulses()
    waves, cpu = bench.run("package", protocol.CALIBRATION_TRACKS, pulses,
                           protocol.CALIBRATION_END)
    gain, package, packages = protocol.calibrate(waves, pulses)
    return {
        "package_fc": package * 1e15,
        "package_spread_fc": (max(packages) - min(packages)) * 1e15,
        "gain_fc_per_v": gain * 1e15,
        "cpu_s": cpu,
    }


if __name__ == "__main__":
    sys.exit(bench.serve("package", measure))
