"""CdTe sensor current as a piecewise-linear source."""

import numpy as np

ELECTRON = 1.602176634e-19
CDTE_PAIR_ENERGY_EV = 4.43
PHOTON_ENERGY_EV = 30e3
PHOTON_CHARGE = PHOTON_ENERGY_EV / CDTE_PAIR_ENERGY_EV * ELECTRON
PULSE_WIDTH = 10e-9
EDGE = 1e-9


class Pulses:
    """Trapezoidal current pulses, each given by its start, flat length and charge."""

    def __init__(self):
        self.starts = []
        self.lengths = []
        self.charges = []

    def add(self, start, length, charge):
        if length <= 0 or charge < 0:
            raise ValueError("a pulse needs a positive length and a charge of at least zero")
        self.starts.append(start)
        self.lengths.append(length)
        self.charges.append(charge)

    def add_current(self, start, duration, current):
        """A constant current between start and start + duration, edges included."""
        self.add(start, duration - EDGE, current * (duration - EDGE + EDGE))

    def poisson(self, start, stop, mean_current, seed):
        rate = mean_current / PHOTON_CHARGE
        generator = np.random.default_rng(seed)
        time = start + generator.exponential(1.0 / rate)
        while time < stop:
            self.add(time, PULSE_WIDTH - EDGE, PHOTON_CHARGE)
            time += generator.exponential(1.0 / rate)

    def pwl(self):
        """Breakpoints (time, current) of the summed pulses."""
        corners = [0.0]
        for start, length in zip(self.starts, self.lengths):
            corners += [start, start + EDGE, start + EDGE + length, start + 2 * EDGE + length]
        times = np.unique(np.array(corners))
        return times, self.current(times)

    def current(self, times):
        times = np.asarray(times, dtype=float)
        total = np.zeros_like(times)
        for start, length, charge in zip(self.starts, self.lengths, self.charges):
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
        """The sensor's current sources out of the CSA input: leakage and pulses."""
        with open(path, "w") as stream:
            stream.write(f"ileak in 0 {leakage:.6e}\n")
            if not self.starts:
                stream.write("isignal in 0 0\n")
                return
            times, currents = self.pwl()
            stream.write("isignal in 0 pwl(\n")
            for time, current in zip(times, currents):
                stream.write(f"+ {time:.9e} {current:.6e}\n")
            stream.write("+ )\n")
