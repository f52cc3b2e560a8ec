"""Transient runs of the Tulpix channel and of its analog level for the command benches."""

import math
import os
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError, check_event_log, load_wrdata
from .protocol import COUNT_BITS, FLAGS, LEAKAGE

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PROBES = {name: f"v({name})" for name in ["out", "vth", "comp", "pump", "pump_strobe", "enable"]}
BLOCK_PROBES = {name: f"v({name})" for name in ["out", "vth", "comp", "pump"]}
# The default reltol of 1e-3 left the package up to 0.5% off and 0.25% apart between like
# injections, so every transient runs at 1e-4, where a 2 ns maximum step costs no accuracy.
MAX_STEP = 2e-9
RELTOL = 1e-4
# ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, which made the channel
# transient 65% longer. The bridges and d_cosim integrate nothing, so the channel keeps the
# analog tolerance at which its figures were taken.
EVENT_TOLERANCE = "set xtrtol=7"

# The injector's test line idles high, because a falling step injects the sensor's sign.
TEST_REST = 1.4

COUNTER = ROOT / "build/synth/frame_counter.vvp"
LATCH = " ".join(COUNT_BITS + FLAGS)

CHANNEL = [
    f".include {ROOT / 'spice/tulpix_channel.spice'}",
    "xchannel in out vref vth vtop vp_in iref rst test clk rst_n enable frame_end comp above",
    f"+ pump pump_strobe pump_chain {LATCH} vdda vssa vddd vssd tulpix_channel",
    f'.model tulpix_frame_counter d_cosim simulation="ivlng" sim_args=["{COUNTER}"]',
]

# The channel with every logic cell in transistors, for the supply current of the counter's
# clock gates, which d_cosim does not draw.
LOGIC_CHANNEL = [
    "xanalog in out vref vth vtop vp_in iref rst test comp above pump vdda vssa vssd tulpix_analog",
    f"xlogic clk rst_n enable comp above frame_end pump pump_strobe {LATCH} vddd vssd tulpix_logic",
    "xclock_wire clk vssd tulpix_clock_wire",
]

# The analog level with the loads and drive that the sequencer gives it in the channel.
# `pump` comes from a bench track through a kit inverter, so the track is active low.
# The comparator drives the D pin of a sampling flop, held in reset with its clock low, and the
# level detector the counter pin that it meets in the channel (tt Liberty).
BLOCK = [
    "xanalog in out vref vth vtop vp_in iref rst test comp above pump vdda vssa vssd tulpix_analog",
    "xdriver pump_b vssd vssd vddd vddd pump sky130_fd_sc_hd__inv_1",
    "xsample vssd comp vssd vssd vssd vddd vddd sample sky130_fd_sc_hd__dfrtp_1",
    "cabove_pin above vssd 1.7f",
]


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


def test_line(edges=()):
    """The injector's test line from the bench: (time, volts) steps through 1 kOhm."""
    if not edges:
        return f"vtest_source test_s 0 {TEST_REST}\nrtest test_s test 1k\n"
    level = TEST_REST
    points = [f"0 {level}"]
    for time, value in edges:
        points.append(f"{time:.4e} {level:.4f}")
        points.append(f"{time + 1e-9:.4e} {value:.4f}")
        level = value
    return f"vtest_source test_s 0 pwl({' '.join(points)})\nrtest test_s test 1k\n"


def clock(start=0.0):
    """The 100 MHz pump clock through 50 Ohm, crossing half the supply upwards at 5 ns + k 10 ns.

    The column's clock line reaches the pixel with 0.5 ns edges. A clock that starts later
    keeps its phase, so the model's clock stays aligned with it.
    """
    first = 4.75e-9 + 10e-9 * math.floor(start / 10e-9 + 1e-6)
    return (f"vclk_source clk_s 0 pulse(0 {{vdd}} {first:.4e} 0.5n 0.5n 4.5n 10n)\n"
            "rclk clk_s clk 50\n")


def run(name, tracks, pulses, stop, probes=None, workdir=None, top=None, lines=(),
        parameters=(), control=(), test=(), clock_start=0.0, reltol=RELTOL):
    """Simulate the channel (or another top level) with its bench tracks and sensor current.

    `parameters` follow the header as .param lines, `lines` are added to the circuit and
    `control` after the transient, `test` steps the injector's test line, and a clocked top
    level gets its clock from `clock_start`. Returns the waveforms and the CPU seconds of
    the run.
    """
    probes = probes or PROBES
    top = top or CHANNEL
    if top is CHANNEL and not COUNTER.is_file():
        raise MeasurementError(f"{COUNTER} is not built (make synth)")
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
        *(f".param {parameter}" for parameter in parameters),
        f".include {netlist}",
        f".include {kit}",
        f".include {ROOT / 'spice/tulpix_analog.spice'}",
        f".include {ROOT / 'spice/tulpix_wires.spice'}",
        f".include {ROOT / 'benches/channel_supplies.spice'}",
        *top,
        clock(clock_start) if top is CHANNEL or top is LOGIC_CHANNEL else "",
        "".join(track(signal, vdd, edges) for signal, edges in tracks.items()),
        test_line(test),
        f".include {sensor}",
        *lines,
        f".options reltol={reltol:g} klu",
        ".control",
        "set num_threads=1",
        EVENT_TOLERANCE,
        f"save {' '.join(probes.values())}",
        f"tran 0.1n {stop:.4e} 0 {MAX_STEP:.2e}",
        f"wrdata {data} {' '.join(probes.values())}",
        *control,
        "quit",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    if data.exists():
        data.unlink()
    output, cpu = simulate(deck, workdir)
    check_event_log(output)
    return load_wrdata(data, list(probes)), cpu


def simulate(deck, workdir):
    """Run ngspice on a deck; returns what it printed and the CPU seconds that it took.

    The log goes beside the deck, as NAME.log for NAME.sp.
    """
    started = os.times()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True)
    finished = os.times()
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {deck} (exit {result.returncode})")
    cpu = (finished.children_user - started.children_user
           + finished.children_system - started.children_system)
    return output, cpu


def run_block(name, tracks, pulses, stop, **options):
    """Simulate the analog level alone, `pump` driven through the kit inverter."""
    return run(name, tracks, pulses, stop, probes=options.pop("probes", BLOCK_PROBES),
               top=BLOCK, **options)


def log(name, workdir=None):
    path = Path(workdir or environment("DIR")) / f"{name}.log"
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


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
