"""Transient runs of the whole Tulpix channel for the command benches."""

import os
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError, load_wrdata
from .protocol import LEAKAGE

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PROBES = {name: f"v({name})" for name in ["out", "vth", "comp", "pump", "pump_strobe", "enable"]}


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise MeasurementError(f"SIGNOFF_{name} is not set")
    return value


def track(name, vdd, edges, resistance="1k"):
    """A logic track from the bench: (time, level) pairs through a source resistance."""
    # a track that starts asserted holds its level in the operating point, so a CSA in
    # reset starts from a defined input instead of a floating one
    level = float(edges[0][1]) if edges[0][0] <= 0 else 0.0
    points = [f"0 {level * vdd:.4f}"]
    for time, value in edges:
        if time <= 0:
            continue
        points.append(f"{time:.4e} {level * vdd:.4f}")
        points.append(f"{time + 0.5e-9:.4e} {value * vdd:.4f}")
        level = value
    return (f"v{name}_source {name}_s 0 pwl({' '.join(points)})\n"
            f"r{name} {name}_s {name} {resistance}\n")


def run(name, tracks, pulses, stop, probes=None, workdir=None):
    """Simulate the channel with its bench tracks and sensor current; return the waveforms."""
    probes = probes or PROBES
    workdir = Path(workdir or environment("DIR"))
    header = environment("HEADER")
    netlist = environment("NETLIST")
    vdd = float(environment("VDD"))
    kit = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    deck = workdir / f"{name}.sp"
    data = workdir / f"{name}.data"
    sensor = workdir / f"{name}.sensor.spice"
    pulses.write(sensor, LEAKAGE)
    text = [
        f"* Tulpix {name} bench, corner {os.environ.get('SIGNOFF_CORNER', '')}",
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        f".include {ROOT / 'spice/tulpix_channel.spice'}",
        f".include {ROOT / 'spice/tulpix_wires.spice'}",
        f".include {ROOT / 'benches/channel_supplies.spice'}",
        "xchannel in out vref vth vp_in iref rst clk rst_n enable comp pump pump_strobe",
        "+ vdda vssa vddd vssd tulpix_channel",
        "".join(track(signal, vdd, edges) for signal, edges in tracks.items()),
        f".include {sensor}",
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes.values())}",
        f"tran 0.1n {stop:.4e} 0 0.5n",
        f"wrdata {data} {' '.join(probes.values())}",
        "quit",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    if data.exists():
        data.unlink()
    started = os.times()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True)
    finished = os.times()
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {deck} (exit {result.returncode})")
    cpu = (finished.children_user - started.children_user
           + finished.children_system - started.children_system)
    return load_wrdata(data, list(probes)), cpu


def serve(name, measure):
    """Run a bench's measurement and print its figures as "name = value" lines."""
    try:
        figures = measure()
    except MeasurementError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
