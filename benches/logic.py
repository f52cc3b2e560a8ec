#!/usr/bin/env python3
"""Tulpix logic bench: the self-checking Icarus testbench of the logic around the model."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tulpix import model  # noqa: E402
from tulpix.measure import MeasurementError, logged_value  # noqa: E402

# model parameters of a tt block run (model_parameters deck), rounded
NOMINAL = {"gain": 105.9, "package": 19.86, "baseline": 0.5995, "threshold": 0.7, "tau": 5.26,
           "dump_delay": 9.03, "rise_delay": 7.85, "fall_delay": 5.82, "clip_low": 0.132,
           "clip_high": 1.798, "span": 0.7006, "input_resistance": 0.0173,
           "input_capacitance": 637.0, "open_loop_gain": 639.0, "input_floor": 0.77,
           "level_threshold": 1.031, "level_rise_delay": 12.3, "level_fall_delay": 16.2}
FIGURES = ["failures", "reset_unknown_outputs"]


def measure():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)
    program = workdir / "logic_bench.vvp"
    kit = Path(os.environ["PDK_ROOT"]) / model.KIT_MODELS
    sources = [*model.SOURCES[:-1], ROOT / "benches" / "logic_bench.sv"]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "logic_bench",
               "-o", str(program), str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v"),
               *map(str, sources)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasurementError(f"iverilog failed: {built.stderr.strip()[:400]}")
    arguments = [f"+{name}={value}" for name, value in NOMINAL.items()]
    arguments += [f"+leakage={1e-3}", f"+pulses={ROOT / 'tests/cases/no_pulses.txt'}"]
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True,
                            text=True, cwd=workdir)
    text = result.stdout + result.stderr
    (workdir / "logic_bench.log").write_text(text)
    if result.returncode != 0 or "FATAL" in text:
        raise MeasurementError(f"the logic bench did not finish (exit {result.returncode})")
    return {name: logged_value(text, name) for name in FIGURES}


if __name__ == "__main__":
    try:
        figures = measure()
    except MeasurementError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in figures.items():
        print(f"{figure} = {value:.0f}")
