#!/usr/bin/env python3
"""Tulpix power-up check: frames and a calibration taken at the end of the power-up wait.

At the end of the wait the CSA's filtered mirror gate may still lie the power-up bench's
tolerance above its operating point, on the side from which it settles, where the amplifier's
tail current is short. The runs below hold the node there in their operating point (.ic,
released for the transient). Its time constant is milliseconds where the wait is long, so it
stays there through each run, which the runs' own traces of the node show.

- calibration: the injector's calibration on the analog level with the node held, against
  the same calibration settled, as a calibration taken at the end of the wait and used once
  the bias has settled.
- frames: the model's block run on the analog level with the node held gives the frames'
  behaviour. Ten 5 us frames at 0.2 uA are run on the model with it and counted with the gain
  and package of the settled block run, as first frames after the wait. The same frames with
  the settled block run's own parameters are printed beside them.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench, injector, model, powerup, protocol, records  # noqa: E402
from tulpix.measure import MeasurementError, error_pct, load_wrdata, worst  # noqa: E402

CURRENT = 2e-7
# the rate record's ten pulse trains
SEEDS = records.RATE_SEEDS


def measure():
    started = os.times()
    workdir = Path(bench.environment("DIR"))
    levels, _, _ = powerup.settled(workdir)
    path, _ = powerup.probes()
    held_level = levels["filter"] + powerup.FILTER_TOLERANCE
    hold = [f".ic v({path})={held_level:.6f}"]
    probes = dict(bench.BLOCK_PROBES, watch=f"v({path})")

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(injector.run, "calibration_settled", probes=probes),
                pool.submit(injector.run, "calibration_held", probes=probes, lines=hold),
                pool.submit(model.run_block, workdir, "block_settled"),
                pool.submit(model.run_block, workdir, "block_held", hold, path)]
        ((calibration_settled, _), (calibration_held, _), (block_settled, _),
         (block_held, _)) = (job.result() for job in jobs)

    # the held runs' own traces of the node, at their first and last time points
    traces = {"calibration": load_wrdata(workdir / "calibration_held.data", list(probes)),
              "block": load_wrdata(workdir / "block_held.data", [*model.PROBES, "watch"])}
    ends = {}
    for run, waves in traces.items():
        ends[f"{run}_filter_start_v"] = waves["watch"][0]
        ends[f"{run}_filter_end_v"] = waves["watch"][-1]
    for where, level in ends.items():
        if abs(level - held_level) > powerup.FILTER_TOLERANCE / 2:
            raise MeasurementError(f"{where} is {level:.4f} V, not held at {held_level:.4f} V")

    program = model.compile_model(workdir)
    first, reference = [], []
    for seed in SEEDS:
        pulses = protocol.frame_pulses(CURRENT, seed)
        injected = protocol.frame_injected(pulses)
        counted, _ = model.frame(block_held, pulses, workdir, program,
                                 calibration=block_settled)
        first.append(error_pct(counted, injected))
        counted, _ = model.frame(block_settled, pulses, workdir, program)
        reference.append(error_pct(counted, injected))

    package, gain, shift = powerup.calibration_shift(calibration_settled, calibration_held)
    return {
        "filter_settled_v": levels["filter"],
        "filter_held_v": held_level,
        **ends,
        "frame_error_pct": worst(abs(error) for error in first),
        "settled_frame_error_pct": worst(abs(error) for error in reference),
        "frame_shift_pct": worst(abs(a - b) for a, b in zip(first, reference)),
        "held_package_shift_pct": 100 * (block_held["package"] / block_settled["package"] - 1),
        "held_gain_shift_pct": 100 * (block_held["gain"] / block_settled["gain"] - 1),
        "calibration_package_shift_pct": package,
        "calibration_gain_shift_pct": gain,
        "calibration_shift_pct": shift,
        "cpu_s": records.cpu_since(started),
    }


if __name__ == "__main__":
    sys.exit(bench.serve("powerup_check", measure))
