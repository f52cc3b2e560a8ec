#!/usr/bin/env python3
"""Tulpix package bench: the calibration on the analog level, `pump` driven from the bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, protocol  # noqa: E402


def measure():
    calibration = protocol.CALIBRATION
    pulses = calibration.pulses()
    waves, cpu = bench.run_block("package", calibration.block_tracks(), pulses, calibration.end)
    gain, package, _ = calibration.measure(waves, pulses)
    return {
        "package_fc": package * 1e15,
        "gain_fc_per_v": gain * 1e15,
        "cpu_s": cpu,
    }


if __name__ == "__main__":
    sys.exit(bench.serve("package", measure))
