#!/usr/bin/env python3
"""Tulpix ten-package bench: ten of the corner's mismatch-free packages at 0.2 uA, counted."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, protocol  # noqa: E402
from tulpix.measure import MeasurementError, logged_value  # noqa: E402

PACKAGES = 10


def reference_package():
    """The corner's package with mismatch off, from the calibration on the analog level."""
    # the header of a mismatch sample sets MC_MM_SWITCH=1, and the models read it only when
    # they are expanded, so the parameter set after the header switches mismatch off here
    name = "ten_packages_reference"
    calibration = protocol.CALIBRATION
    pulses = calibration.pulses()
    waves, cpu = bench.run_block(name, calibration.block_tracks(), pulses, calibration.end,
                                 parameters=["MC_MM_SWITCH=0"],
                                 lines=[".csparam mismatch_switch = {MC_MM_SWITCH}"],
                                 control=['echo "MC_MM_SWITCH = $&mismatch_switch"'])
    switch = logged_value(bench.log(name), "MC_MM_SWITCH")
    if switch != 0:
        raise MeasurementError(f"the reference deck ran with MC_MM_SWITCH = {switch:g}")
    _, package, _ = calibration.measure(waves, pulses)
    return package, cpu


def measure():
    reference, cpu_reference = reference_package()
    pulses, read = protocol.count_pulses(reference, PACKAGES)
    waves, cpu = bench.run("ten_packages", protocol.count_tracks(), pulses, read + 10e-9)
    error, pumps, injected, residual = protocol.count_error(waves, pulses, reference, read)
    return {
        "count_error_packages": abs(error),
        "pumps": pumps,
        "injected_packages": injected / reference,
        "reference_package_fc": reference * 1e15,
        "residual_v": residual,
        "cpu_s": cpu_reference + cpu,
    }


if __name__ == "__main__":
    sys.exit(bench.serve("ten_packages", measure))
