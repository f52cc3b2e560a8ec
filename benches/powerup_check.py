#!/usr/bin/env python3
"""Tulpix power-up check: a frame and a calibration taken at the end of the power-up wait.

At the end of the wait the CSA's filtered mirror gate may still lie the power-up bench's
tolerance above its operating point, on the side from which it settles, where the amplifier's
tail current is short. Each run below holds the node there in its operating point (.ic,
released for the transient). The node's time constant is milliseconds where the wait is long,
so it stays there through the run, which the run's own trace of the node shows.

- frame: a 5 us frame at 0.2 uA, the frame bench's pulse train, counted with the gain and
  package of the settled block run, as the first frame after the wait.
- calibration: the injector's calibration with the node held, against the same calibration
  settled, as a calibration taken at the end of the wait and used once the bias has settled.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, frame, injector, powerup, protocol  # noqa: E402
from tulpix.measure import MeasurementError, load_wrdata  # noqa: E402

CURRENT = 2e-7


def measure():
    workdir = Path(bench.environment("DIR"))
    levels, _, cpu = powerup.settled(workdir)
    path, _ = powerup.probes()
    held = levels["filter"] + powerup.FILTER_TOLERANCE
    probes = dict(bench.BLOCK_PROBES, filter=f"v({path})")

    with ThreadPoolExecutor(max_workers=2) as pool:
        calibrations = [pool.submit(injector.run, name, probes=probes, lines=lines)
                        for name, lines in [("calibration_settled", ()),
                                            ("calibration_held", [f".ic v({path})={held:.6f}"])]]
        (settled, cpu_settled), (early, cpu_early) = (job.result() for job in calibrations)
    counted = frame.measure(protocol.frame_pulses(CURRENT, protocol.FRAME_SEEDS[CURRENT]),
                            lines=[f".ic v(xchannel.{path})={held:.6f}"],
                            watch=f"xchannel.{path}")
    trace = load_wrdata(workdir / "calibration_held.data", list(probes))["filter"]
    ends = {"calibration_filter_start_v": trace[0], "calibration_filter_end_v": trace[-1],
            "frame_filter_start_v": counted["watch_start_v"],
            "frame_filter_end_v": counted["watch_end_v"]}
    for where, level in ends.items():
        if abs(level - held) > powerup.FILTER_TOLERANCE / 2:
            raise MeasurementError(f"{where} is {level:.4f} V, not held at {held:.4f} V")

    package, gain, shift = powerup.calibration_shift(settled, early)
    return {
        "filter_settled_v": levels["filter"],
        "filter_held_v": held,
        **ends,
        "frame_error_pct": counted["charge_error_pct"],
        "frame_signed_error_pct": counted["signed_error_pct"],
        "frame_pumps": counted["pumps"],
        "calibration_package_shift_pct": package,
        "calibration_gain_shift_pct": gain,
        "calibration_shift_pct": shift,
        "cpu_s": cpu + cpu_settled + cpu_early + counted["cpu_s"],
    }


if __name__ == "__main__":
    sys.exit(bench.serve("powerup_check", measure))
