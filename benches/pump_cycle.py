#!/usr/bin/env python3
"""Tulpix pump-cycle bench: ten one-package injections walking through the clock period."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, protocol  # noqa: E402
from tulpix.measure import MeasurementError  # noqa: E402


def main():
    pulses = protocol.cycle_pulses()
    waves, cpu = bench.run("pump_cycle", protocol.cycle_tracks(), pulses,
                           protocol.CYCLE_STARTS[-1] + 301 * protocol.NS)
    cycles = protocol.pump_cycles(waves)
    print(f"cycle_ns = {protocol.largest_cycle(cycles) * 1e9:.2f}")
    print(f"shortest_cycle_ns = {min(cycles) * 1e9:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"pump_cycle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
