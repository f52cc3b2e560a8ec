#!/usr/bin/env python3
"""Tulpix power bench: the whole channel with the pump clock running and no photons."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tulpix import bench  # noqa: E402
from tulpix.measure import driver_power, window  # noqa: E402
from tulpix.sensor import Pulses  # noqa: E402

NS = 1e-9
TRACKS = {"rst": [(0.0, 1), (50 * NS, 0)], "rst_n": [(0.0, 0), (20 * NS, 1)],
          "enable": [(100 * NS, 1)], "frame_end": [(0.0, 0)]}
# 50 clock cycles once the reset and the first pumps are over; the operating point starts
# the references and the bias settled
AVERAGE = (300 * NS, 800 * NS)


def mean_current(waves, name):
    time, current = window(waves["time"], waves[name], *AVERAGE)
    return float(np.trapezoid(current, time) / (time[-1] - time[0]))


def measure():
    # the bias reference is fed from the analog supply, so vdda_source carries it too
    probes = dict(bench.PROBES, analog="i(vdda_source)", logic="i(vddd_source)",
                  clock="i(vclk_source)")
    waves, cpu = bench.run("power", TRACKS, Pulses(), AVERAGE[1], probes=probes,
                           top=bench.LOGIC_CHANNEL)
    vdd = float(bench.environment("VDD"))
    analog = -mean_current(waves, "analog") * vdd
    logic = -mean_current(waves, "logic") * vdd
    # the pixel's clock load, C V^2 f, as the column's clock driver would draw it
    clock = driver_power(waves["time"], waves["clock"], vdd, *AVERAGE)
    return {
        "power_uw": (analog + logic + clock) * 1e6,
        "analog_power_uw": analog * 1e6,
        "logic_power_uw": logic * 1e6,
        "clock_power_uw": clock * 1e6,
        "cpu_s": cpu,
    }


if __name__ == "__main__":
    sys.exit(bench.serve("power", measure))
