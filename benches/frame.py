#!/usr/bin/env python3
"""Tulpix frame bench: calibration, then a 5 us frame of Poisson photons, and the model on the same frame."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, frame, protocol  # noqa: E402


def measure():
    current = float(bench.environment("IIN"))
    return frame.measure(protocol.frame_pulses(current, protocol.FRAME_SEEDS.get(current, 7)))


if __name__ == "__main__":
    sys.exit(bench.serve("frame", measure))
