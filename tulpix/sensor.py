"""CdTe sensor current as a piecewise-linear source."""

from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19
CDTE_PAIR_ENERGY_EV = 4.43
PHOTON_ENERGY_EV = 30e3
PHOTON_CHARGE = PHOTON_ENERGY_EV / CDTE_PAIR_ENERGY_EV * ELECTRON
PULSE_WIDTH = 10e-9
EDGE = 1e-9


class Pulses:
    """Trapezoidal current pulses, each given by its start, flat length and charge.

    Photons are kept apart from the bench's test currents, because the two reach the
    simulator through different sources.
    """

    def __init__(self):
        self.starts = []
        self.lengths = []
        self.charges = []
        self.photons = []

    def add(self, start, length, charge, photon=False):
        if length <= 0 or charge < 0:
            raise ValueError("a pulse needs a positive length and a charge of at least zero")
        self.starts.append(start)
        self.lengths.append(length)
        self.charges.append(charge)
        self.photons.append(photon)

    def add_current(self, start, duration, current):
        """A constant current between start and start + duration, edges included."""
        self.add(start, duration - EDGE, current * (duration - EDGE + EDGE))

    def poisson(self, start, stop, mean_current, seed):
        rate = mean_current / PHOTON_CHARGE
        generator = np.random.default_rng(seed)
        time = start + generator.exponential(1.0 / rate)
        while time < stop:
            self.add(time, PULSE_WIDTH - EDGE, PHOTON_CHARGE, photon=True)
            time += generator.exponential(1.0 / rate)

    def after(self, time):
        """A copy that holds only the pulses starting at `time` or later."""
        chosen = Pulses()
        for index, start in enumerate(self.starts):
            if start >= time:
                chosen.add(start, self.lengths[index], self.charges[index], self.photons[index])
        return chosen

    def selected(self, photons):
        """Indices of the photons (True), of the test currents (False) or of all (None)."""
        return [index for index, photon in enumerate(self.photons)
                if photons is None or photon == photons]

    def pwl(self, photons=None):
        """Breakpoints (time, current) of the summed pulses."""
        chosen = self.selected(photons)
        corners = [0.0]
        for index in chosen:
            start, length = self.starts[index], self.lengths[index]
            corners += [start, start + EDGE, start + EDGE + length, start + 2 * EDGE + length]
        times = np.unique(np.array(corners))
        return times, self.current(times, chosen)

    def current(self, times, chosen=None):
        times = np.asarray(times, dtype=float)
        total = np.zeros_like(times)
        for index in range(len(self.starts)) if chosen is None else chosen:
            start, length, charge = self.starts[index], self.lengths[index], self.charges[index]
            height = charge / (length + EDGE)
            rise = np.clip((times - start) / EDGE, 0.0, 1.0)
            fall = np.clip((start + 2 * EDGE + length - times) / EDGE, 0.0, 1.0)
            total += height * np.minimum(rise, fall)
        return total

    def charge(self, start, stop):
        """Exact charge of the pulses between two times."""
        times, currents = self.pwl()
        inside = (times > start) & (times < stop)
        grid = np.concatenate(([start], times[inside], [stop]))
        values = np.interp(grid, times, currents, right=0.0)
        return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2.0)

    def write(self, path, leakage):
        """The sensor's current sources out of the CSA input: leakage, test currents, photons.

        The photons come from a table through XSPICE's filesource, which sets no breakpoints.
        As a PWL source they stopped the transient at every corner of every pulse, about
        0.05 CPU s each and 11,000 corners in a 0.6 uA frame. The test currents of the
        calibration keep their breakpoints, because the package is measured from them.
        """
        path = Path(path)
        with open(path, "w") as stream:
            stream.write(f"ileak in 0 {leakage:.6e}\n")
            if not self.selected(False):
                stream.write("isignal in 0 0\n")
            else:
                times, currents = self.pwl(photons=False)
                stream.write("isignal in 0 pwl(\n")
                for time, current in zip(times, currents):
                    stream.write(f"+ {time:.9e} {current:.6e}\n")
                stream.write("+ )\n")
            if self.selected(True):
                table = path.with_suffix(".photons")
                times, currents = self.pwl(photons=True)
                with open(table, "w") as rows:
                    for time, current in zip(times, currents):
                        rows.write(f"{time:.9e} {current:.6e}\n")
                stream.write("aphotons [%id(in 0)] photon_table\n")
                stream.write(f'.model photon_table filesource(file="{table}" amploffset=[0]'
                             " amplscale=[1] timeoffset=0 timescale=1 timerelative=false"
                             " amplstep=false)\n")
