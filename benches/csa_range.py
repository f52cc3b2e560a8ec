#!/usr/bin/env python3
"""Linear output range of the CSA from the two ramps of csa_tb."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench  # noqa: E402
from tulpix.measure import linear_range, load_wrdata  # noqa: E402

NS = 1e-9

# the 0.1 uA fall from 0.8 V and, after a reset, the 0.2 uA rise of csa_tb
FALLING = (1220 * NS, 1800 * NS)
RISING = (2070 * NS, 2750 * NS)


def measure(folder=None):
    folder = Path(folder or bench.environment("DIR"))
    waves = load_wrdata(folder / "csa_range.data", ["out"])
    low, high = linear_range(waves["time"], waves["out"], FALLING, RISING)
    return {"out_low_v": low, "out_high_v": high}


if __name__ == "__main__":
    sys.exit(bench.serve("csa_range", measure))
