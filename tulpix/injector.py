"""Per-pixel calibration through the test-charge injector, on the analog level.

The chip knows one injector charge, Q_inj, taken once against a known charge. Each pixel then
measures its residual gain and its package in units of Q_inj: a step of the test line gives
Q_inj / G, and a step twice as large draws one pump, so the package is
Q_inj (2 - step_pump / step_gain). The bench's own test currents give the true gain and
package of the same pixel, against which the calibration is judged.
"""

from dataclasses import dataclass

from . import bench, protocol
from .bench import TEST_REST
from .measure import (MeasurementError, check_linear, count_edges, logged_value,
                      logic_threshold, package, residual_gain, step)
from .sensor import Pulses

NS = 1e-9

# falling test line steps in volts: about 7 fC, and twice that to draw one pump
GAIN_STEP = 0.35
PUMP_STEPS = 2

# slots after the bench's gain test, each from a reset: the injector's gain step, then a
# package from the bench's test current, then a package from the injector
FIRST_SLOT = 450 * NS


@dataclass
class Result:
    gain: float
    package: float
    injector_charge: float
    step_gain: float
    step_pump: float

    def package_ratio(self):
        """The package in units of the injector charge, which the pixel measures."""
        return PUMP_STEPS - self.step_pump / self.step_gain

    def exact_injector_charge(self):
        """The chip's injector charge for which this pixel's reported package is exact.

        The pixel reports Q_inj times its package ratio, so the spread of this charge over
        the pixels is the spread of their calibrated packages.
        """
        return self.package / self.package_ratio()

    def calibrated(self, injector_charge):
        """Gain and package that the pixel reports with the chip's injector charge."""
        return injector_charge / self.step_gain, injector_charge * self.package_ratio()


class Calibration:
    """Gain test, the injector's gain step and one package injection of each kind."""

    def __init__(self):
        self.slots = [FIRST_SLOT + k * protocol.PACKAGE_SLOT for k in range(3)]
        self.gain_start, self.current_start, self.injector_start = (
            slot + protocol.PACKAGE_LEAD for slot in self.slots)
        self.end = self.slots[-1] + protocol.PACKAGE_SLOT
        self.starts = [self.current_start, self.injector_start]

    def resets(self):
        edges = [(0.0, 1), (protocol.RESET, 0)]
        for slot in self.slots:
            edges += [(slot, 1), (slot + protocol.RESET, 0)]
        return edges

    def block_tracks(self):
        return {"rst": self.resets(),
                "pump_b": protocol.pump_track([start + protocol.PUMP_DELAY
                                               for start in self.starts])}

    def test_steps(self):
        """Test line edges in volts; the line rises back only while the CSA is in reset."""
        return [(self.gain_start, TEST_REST - GAIN_STEP), (self.slots[1] + 10 * NS, TEST_REST),
                (self.injector_start, TEST_REST - PUMP_STEPS * GAIN_STEP)]

    def pulses(self):
        pulses = Pulses()
        pulses.add_current(protocol.GAIN_TEST[0], protocol.GAIN_TEST[1], protocol.TEST_CURRENT)
        pulses.add_current(self.current_start, protocol.PACKAGE_LENGTH, protocol.TEST_CURRENT)
        return pulses

    def injection(self, waves, start, at, pumps=1):
        """Settled output step of the injection at `start`, which must draw `pumps` pumps."""
        time, out = waves["time"], waves["out"]
        before = (start + protocol.PACKAGE_BEFORE[0], start + protocol.PACKAGE_BEFORE[1])
        after = (start + protocol.PACKAGE_AFTER[0], start + protocol.PACKAGE_AFTER[1])
        check_linear(time, out, before[0], after[1])
        drawn = count_edges(time, waves["pump"], logic_threshold(waves["pump"]), before[1],
                            after[1])
        if drawn != pumps:
            raise MeasurementError(f"the injection at {start / NS:.0f} ns drew {drawn} pumps")
        return step(time, out, before, after, at), before

    def measure(self, waves, pulses):
        time, out = waves["time"], waves["out"]
        check_linear(time, out, protocol.GAIN_BEFORE[0], protocol.GAIN_AFTER[1])
        if count_edges(time, waves["pump"], logic_threshold(waves["pump"]), 0.0,
                       protocol.GAIN_AFTER[1]):
            raise MeasurementError("a pump fired while pumping was held off")
        test_charge = pulses.charge(protocol.GAIN_BEFORE[1], protocol.GAIN_AFTER[0])
        gain = residual_gain(test_charge, step(time, out, protocol.GAIN_BEFORE,
                                               protocol.GAIN_AFTER, protocol.GAIN_AT))

        step_gain, _ = self.injection(waves, self.gain_start, self.gain_start, pumps=0)
        if step_gain <= 0:
            raise MeasurementError(f"the test line's step moved the output by {step_gain:g} V")
        current_step, before = self.injection(
            waves, self.current_start, self.current_start + protocol.PACKAGE_LENGTH / 2)
        injected = pulses.charge(before[1], self.current_start + protocol.PACKAGE_AFTER[0])
        step_pump, _ = self.injection(waves, self.injector_start, self.injector_start)
        return Result(gain=gain, package=package(gain, injected, current_step),
                      injector_charge=gain * step_gain, step_gain=step_gain,
                      step_pump=step_pump)


CALIBRATION = Calibration()


def run(name, **options):
    """The calibration on the analog level; returns its Result and the CPU seconds."""
    pulses = CALIBRATION.pulses()
    waves, cpu = bench.run_block(name, CALIBRATION.block_tracks(), pulses, CALIBRATION.end,
                                 test=CALIBRATION.test_steps(), **options)
    return CALIBRATION.measure(waves, pulses), cpu


def chip_reference(name):
    """The corner's mismatch-free pixel, whose injector charge and package the chip uses."""
    # the header of a mismatch sample sets MC_MM_SWITCH=1, and the models read it only when
    # they are expanded, so the parameter set after the header switches mismatch off here
    result, cpu = run(name, parameters=["MC_MM_SWITCH=0"],
                      lines=[".csparam mismatch_switch = {MC_MM_SWITCH}"],
                      control=['echo "MC_MM_SWITCH = $&mismatch_switch"'])
    switch = logged_value(bench.log(name), "MC_MM_SWITCH")
    if switch != 0:
        raise MeasurementError(f"the reference deck ran with MC_MM_SWITCH = {switch:g}")
    return result, cpu
