"""Power-up of the analog level from zero, and the wait until its bias has settled.

Every supply, reference, the test line and the bias current ramp up together from zero through
their datasheet source impedances, and the transient starts with every node at zero. The CSA
is held in reset and the pump is held off, so the run shows the blocks' own bias nodes coming
up. The slowest is the CSA's filtered mirror gate: the supply ramp couples its PMOS capacitor
up towards vdda, and it discharges to the bias diode's voltage through the long filter PMOS,
which is nearly off where that voltage is near its threshold.
"""

import os
import re
from pathlib import Path

import numpy as np

from . import bench, protocol
from .measure import MeasurementError, load_wrdata, worst

# the CSA's filtered mirror gate, as the schematic and the extracted netlist name it
FILTER_NET = {"schematic": "xanalog.xcsa.x1.bias_filtered",
              "extracted": "xanalog.xcsa.x1_bias_filtered"}

# Settled: within these of the operating point. A frame and a calibration taken with the
# filter node held its tolerance away are the power-up check's test of that tolerance. The CSA
# output in reset is the baseline's level. The pump reference sets the package, and 0.1 mV is
# 0.014% of its 0.7 V span.
TOLERANCES = {"filter": 5e-3, "out": 1e-3, "vp": 0.1e-3}
FILTER_TOLERANCE = TOLERANCES["filter"]

# a source of the bench files: name, positive node, negative node, one level
SOURCE = re.compile(r"^([vi]\w*_source)\s+(\S+)\s+(\S+)\s+([^\s()]+)$", re.IGNORECASE)


def ramped(text, ramp):
    """The sources of a bench file ramped from zero to their levels over `ramp` seconds."""
    lines, found = [], 0
    for line in text.splitlines():
        match = SOURCE.match(line.strip())
        if match:
            name, positive, negative, level = match.groups()
            line = f"{name} {positive} {negative} pwl(0 0 {ramp:.4e} {level})"
            found += 1
        lines.append(line)
    if not found:
        raise MeasurementError("the bench file holds no source to ramp")
    return lines


def supplies(ramp=None):
    """The channel benches' supplies, references and sensor, the test line at rest, and the
    CSA held in reset and the pump off from the logic supply; with `ramp`, every source ramps
    up from zero together."""
    text = "\n".join([
        (bench.ROOT / "benches/channel_supplies.spice").read_text(),
        bench.test_line(),
        "rrst vddd rst 1k",
        "rpump_b vddd pump_b 1k",
        f"ileak in 0 {protocol.LEAKAGE:.6e}",
    ])
    return ramped(text, ramp) if ramp else text.splitlines()


def filter_net(netlist_text):
    """Probe path of the CSA's filter node in the netlist that the bench runs.

    The schematic's CSA calls its amplifier as x1; the extracted CSA is flat, and Magic names
    the amplifier's nets with the x1_ prefix.
    """
    body = re.search(r"^\.subckt csa\s.*?^\.ends", netlist_text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise MeasurementError("the netlist holds no csa subcircuit")
    flat = re.search(r"\bx1_bias_filtered\b", body.group(0), re.IGNORECASE)
    called = re.search(r"^x1\s.*\bcsa_ota\s*$", body.group(0), re.IGNORECASE | re.MULTILINE)
    if bool(flat) == bool(called):
        raise MeasurementError("the csa subcircuit neither calls its amplifier as x1 nor holds"
                               " its flat filter node, or does both")
    return FILTER_NET["extracted" if flat else "schematic"]


def deck(name, workdir, analysis, probes, lines=(), ramp=None):
    """Write and run one deck of the analog level; returns its CPU seconds."""
    header = bench.environment("HEADER")
    netlist = bench.environment("NETLIST")
    kit = Path(os.environ["PDK_ROOT"]) / bench.KIT_CELLS
    text = [
        f"* Tulpix power-up {name}, corner {os.environ.get('SIGNOFF_CORNER', '')}",
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        f".include {bench.ROOT / 'spice/tulpix_analog.spice'}",
        *bench.BLOCK,
        *supplies(ramp),
        *lines,
        f".options reltol={bench.RELTOL:g} klu",
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes.values())}",
        *analysis,
        "quit",
        ".endc",
        ".end",
    ]
    path = workdir / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    for stale in workdir.glob(f"{name}*.data"):
        stale.unlink()
    return bench.simulate(path, workdir)[1]


def read_point(path, names):
    """One point of `names` from a wrdata file of an operating point or a one-point sweep."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape != (1, 2 * len(names)) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} has {table.shape} values, not one point of"
                               f" {len(names)} vectors")
    return dict(zip(names, table[0, 1::2]))


def operating_point(probes, filter_path, workdir):
    """Settled levels, and the filter PMOS's resistance at zero drop.

    The resistance is the filter node's impedance at 1 mHz, where its capacitance is open and
    the bias diode that feeds the PMOS is a short beside it.
    """
    data, impedance = workdir / "powerup_op.data", workdir / "powerup_op_ac.data"
    cpu = deck("powerup_op", workdir,
               ["op", f"wrdata {data} {' '.join(probes.values())}",
                "ac lin 1 1e-3 1e-3", f"wrdata {impedance} mag(v({filter_path}))"],
               probes, lines=[f"iprobe 0 {filter_path} dc 0 ac 1"])
    settled = read_point(data, list(probes))
    resistance = read_point(impedance, ["filter"])["filter"]
    return settled, resistance, cpu


def settle_time(time, values, final, tolerance, start):
    """Time after `start` from which `values` stay within `tolerance` of `final`."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasurementError("a settling trace needs matching time and values")
    if tolerance <= 0 or not np.isfinite(final):
        raise MeasurementError("a settling check needs a finite level and a tolerance")
    outside = np.nonzero((np.abs(values - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasurementError(f"the trace is still {values[-1] - final:+.4g} from {final:.4g}"
                               f" at the end of the run ({time[-1]:g} s)")
    return float(time[last + 1] - start)


def probes():
    """Probe of the filter node in the bench's netlist, the CSA output and the pump reference."""
    path = filter_net(Path(bench.environment("NETLIST")).read_text())
    return path, {"filter": f"v({path})", "out": "v(out)", "vp": "v(xanalog.vp)"}


def settled(workdir):
    """Settled levels and the filter PMOS's resistance; returns them with the CPU seconds."""
    path, named = probes()
    return operating_point(named, path, workdir)


def ramp_up(ramp, stop, max_step, workdir):
    """Power-up transient from zero with a supply ramp of `ramp`; returns waves and CPU."""
    _, named = probes()
    name = f"powerup_{ramp * 1e9:.0f}ns"
    data = workdir / f"{name}.data"
    cpu = deck(name, workdir,
               [f"tran {ramp / 10:.4e} {stop:.4e} 0 {max_step:.4e} uic",
                f"wrdata {data} {' '.join(named.values())}"], named, ramp=ramp)
    return load_wrdata(data, list(named)), cpu


def calibration_shift(settled, held):
    """Change of a pixel's calibration taken with the bias held, against it settled.

    Both are injector calibrations (tulpix.injector.Result). The pixel reports its package as
    Q_inj times its package ratio and its gain as Q_inj over its gain step, so with the chip's
    Q_inj the two change by these fractions, in percent. Returns the package's change, the
    gain's change and the larger of the two in size.
    """
    package = 100.0 * (held.package_ratio() / settled.package_ratio() - 1)
    gain = 100.0 * (settled.step_gain / held.step_gain - 1)
    return package, gain, worst([abs(package), abs(gain)])
