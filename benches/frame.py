#!/usr/bin/env python3
"""Tulpix frame bench: calibration, then a 5 us frame of Poisson photons, and the model on the same frame."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, frame, protocol  # noqa: E402

# one fixed pulse train for each mean current
SEEDS = {2e-8: 2001, 1e-7: 1001, 2e-7: 2002, 6e-7: 6001}


def measure():
    current = float(bench.environment("IIN"))
    return frame.measure(protocol.frame_pulses(current, SEEDS.get(current, 7)))


if __name__ == "__main__":
    sys.exit(bench.serve("frame", measure))
