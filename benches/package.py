#!/usr/bin/env python3
"""Tulpix package bench: the calibration alone, four pumps each after one package of input."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, protocol  # noqa: E402
from tulpix.measure import MeasurementError  # noqa: E402


def main():
    pulses = protocol.calibration_pulses()
    waves, cpu = bench.run("package", protocol.CALIBRATION_TRACKS, pulses,
                           protocol.CALIBRATION_END)
    gain, package, packages = protocol.calibrate(waves, pulses)
    print(f"package_fc = {package * 1e15:.4f}")
    print(f"package_spread_fc = {(max(packages) - min(packages)) * 1e15:.4f}")
    print(f"gain_fc_per_v = {gain * 1e15:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"package bench failed: {error}", file=sys.stderr)
        sys.exit(1)
