#!/usr/bin/env python3
"""Tulpix package bench: the pixel's package and gain, and its calibration through the injector."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, injector  # noqa: E402


def measure():
    pixel, cpu = injector.run("package")
    return {
        "package_fc": pixel.package * 1e15,
        "gain_fc_per_v": pixel.gain * 1e15,
        "injector_charge_fc": pixel.injector_charge * 1e15,
        "package_per_injector_charge": pixel.package_ratio(),
        "exact_injector_charge_fc": pixel.exact_injector_charge() * 1e15,
        "cpu_s": cpu,
    }


if __name__ == "__main__":
    sys.exit(bench.serve("package", measure))
