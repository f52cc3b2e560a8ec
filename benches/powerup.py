#!/usr/bin/env python3
"""Tulpix power-up bench: the analog level from zero supplies, and the wait until its bias settles.

Two supply ramps, 10 ns and 10 us, with the references, the test line and the bias current
ramping alongside. Each wait is counted from the end of its ramp.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, powerup  # noqa: E402
from tulpix.measure import worst  # noqa: E402

US = 1e-6
RAMPS = [10e-9, 10e-6]
STOP = 6000 * US
MAX_STEP = 10 * US


def measure():
    workdir = Path(bench.environment("DIR"))
    levels, resistance, cpu = powerup.settled(workdir)
    figures = {f"{name}_settled_v": level for name, level in levels.items()}
    figures["filter_resistance_mohm"] = resistance / 1e6
    waits = []
    for ramp in RAMPS:
        waves, cpu_ramp = powerup.ramp_up(ramp, STOP, MAX_STEP, workdir)
        cpu += cpu_ramp
        label = f"{ramp * 1e9:.0f}ns" if ramp < US else f"{ramp / US:.0f}us"
        for name, tolerance in powerup.TOLERANCES.items():
            wait = powerup.settle_time(waves["time"], waves[name], levels[name], tolerance,
                                       ramp) / US
            figures[f"{name}_wait_{label}_us"] = wait
            waits.append(wait)
    figures["wait_us"] = worst(waits)
    figures["cpu_s"] = cpu
    return figures


if __name__ == "__main__":
    sys.exit(bench.serve("powerup", measure))
