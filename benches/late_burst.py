#!/usr/bin/env python3
"""Tulpix late-burst bench: a short frame on the channel with a 216.8 fC burst 250 ns before its end."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, frame, protocol  # noqa: E402

# XIDer's burst of 200 photons of 30 keV
CHARGE = 216.8e-15


def measure():
    vdd = float(bench.environment("VDD"))
    probes = dict(bench.PROBES, above="v(above)")
    probes.update({name: f"v({name})" for name in protocol.COUNT_BITS + protocol.FLAGS})
    waves, cpu = bench.run("late_burst", protocol.late_tracks(), protocol.late_pulses(CHARGE),
                           protocol.LATE_READ[1], probes=probes, reltol=frame.FRAME_RELTOL)
    pumps, overrange = protocol.late_latch(waves, vdd)
    time = waves["time"]
    return {
        "overrange": overrange,
        "pumps": pumps,
        "baseline_v": float(np.interp(protocol.LATE_BASELINE, time, waves["out"])),
        "end_v": float(np.interp(protocol.LATE_END, time, waves["out"])),
        "above_at_end_v": float(np.interp(protocol.LATE_END, time, waves["above"])),
        "cpu_s": cpu,
    }


if __name__ == "__main__":
    sys.exit(bench.serve("late_burst", measure))
