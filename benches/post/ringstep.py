"""The kicked ring runs' step error, and the frequency corrected for it.

At a step cap of T/N (N time steps a period, trapezoidal, reltol 1e-3) the ring's
frequency reads low by K / N^2 of itself: measured on the whole chain at tt, VIN 0.55 V,
against a run at T/312 extrapolated to a zero step (Richardson, the error falling as the
square of the step): -0.250 % at T/78, -0.131 % at T/108, -0.060 % at T/156, so K = 15.3
from T/78 to T/108; tt at VIN 0.15 V gives 14.9 at T/76, ff at 1.08 V, -40 C (the fmax
bench's highest point) 15.4 at T/137, but ff_hot at VIN 0.55 V only 9.3 at T/162, where the
correction reads up to 0.07 % high (issue 17, local step study). N is read from the run
itself: the period over the median time step of the windows that gave the frequency.
"""
import waves

STEP_K = 15.3


def frequency(name, node):
    """(frequency as simulated, frequency corrected for the step, steps a period N)."""
    data = waves.read(name)
    t = data["time"]
    edges = waves.crossings(t, data[node], waves.vdd() / 2)
    f = waves.settled_frequency(edges, name)
    steps = sorted(b - a for a, b in zip(t, t[1:]) if edges[waves.SKIP] <= a <= edges[-1])
    n = 1 / (f * steps[len(steps) // 2])
    return f, f / (1 - STEP_K / n ** 2), n
