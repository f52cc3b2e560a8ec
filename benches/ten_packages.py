#!/usr/bin/env python3
"""Tulpix ten-package bench: ten of the corner's mismatch-free packages at 0.2 uA, counted."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, frame, injector, protocol  # noqa: E402
from tulpix.measure import counted_charge, error_pct  # noqa: E402

PACKAGES = 10


def measure():
    chip, cpu_chip = injector.chip_reference("ten_packages_chip")
    pixel, cpu_pixel = injector.run("ten_packages_pixel")
    pulses, read = protocol.count_pulses(chip.package, PACKAGES)
    waves, cpu = bench.run("ten_packages", protocol.count_tracks(), pulses, read + 10e-9,
                           reltol=frame.FRAME_RELTOL)
    error, pumps, injected, residual = protocol.count_error(waves, pulses, chip.package, read)

    # the chip's own package and gain, then this pixel's through its injector
    chip_counted = counted_charge(pumps, chip.package, chip.gain, residual)
    gain, package = pixel.calibrated(chip.injector_charge)
    pixel_counted = counted_charge(pumps, package, gain, residual)
    return {
        "count_error_packages": abs(error),
        "pumps": pumps,
        "injected_packages": injected / chip.package,
        "reference_package_fc": chip.package * 1e15,
        "residual_v": residual,
        "chip_charge_error_pct": abs(error_pct(chip_counted, injected)),
        "pixel_charge_error_pct": abs(error_pct(pixel_counted, injected)),
        "signed_chip_charge_error_pct": error_pct(chip_counted, injected),
        "signed_pixel_charge_error_pct": error_pct(pixel_counted, injected),
        "own_package_fc": pixel.package * 1e15,
        "calibrated_package_fc": package * 1e15,
        "cpu_s": cpu_chip + cpu_pixel + cpu,
    }


if __name__ == "__main__":
    sys.exit(bench.serve("ten_packages", measure))
