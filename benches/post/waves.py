"""Waveform arithmetic shared by the benches' post scripts.

Each bench deck writes its waveforms with ngspice's wrdata (wr_singlescale and
wr_vecnames set) into its own run folder, $SIGNOFF_DIR; a post script reads them
from there and prints figures as 'name = number'. Nothing is cached between runs.
Every limit here is a count (periods, windows), never a time on the wall clock.
"""
import os
import sys

# A ring frequency counts as settled once two neighbouring windows of WINDOW
# periods agree within SETTLE_REL [R7]; the first SKIP periods after the kick
# are never used.
SKIP = 4
WINDOW = 12
SETTLE_REL = 5e-4


class BenchError(Exception):
    """A figure that can't be made; the post script exits non-zero with it."""


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def read(name):
    """Columns of a wrdata file by vector name: {'time': [...], 'v(ring)': [...]}."""
    path = os.path.join(run_dir(), name)
    if not os.path.exists(path):
        raise BenchError(f"{path} was not written: the simulation did not run to its end")
    with open(path) as handle:
        head = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows or any(len(row) != len(head) for row in rows):
        raise BenchError(f"{path}: empty or ragged columns")
    columns = {key.lower(): [float(row[i]) for row in rows] for i, key in enumerate(head)}
    return columns


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear between simulator points)."""
    found = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return found


def settled_frequency(edges, what):
    """Frequency from rising edges: the first pair of neighbouring windows of
    WINDOW periods that agree within SETTLE_REL, after SKIP periods [R7]."""
    periods = len(edges) - 1 - SKIP
    if periods < 2 * WINDOW:
        raise BenchError(f"{what}: only {max(periods, 0)} periods after the kick, {2 * WINDOW} needed")
    starts = list(range(SKIP, len(edges) - WINDOW, WINDOW))
    freqs = [WINDOW / (edges[s + WINDOW] - edges[s]) for s in starts]
    for a, b in zip(freqs, freqs[1:]):
        if abs(b - a) <= SETTLE_REL * b:
            return b
    worst = max(abs(b - a) / b for a, b in zip(freqs, freqs[1:]))
    raise BenchError(f"{what}: no two windows of {WINDOW} periods agree within {SETTLE_REL:.2%} "
                     f"(closest {worst:.3%}, {len(freqs)} windows)")


def ring_frequency(name, node="v(ring)"):
    data = read(name)
    edges = crossings(data["time"], data[node], vdd() / 2)
    return settled_frequency(edges, name)


def say(name, value):
    print(f"{name} = {value:.6g}")


def main(body):
    """Run a post script's body; a figure that can't be made is an error, never a zero."""
    try:
        body()
    except BenchError as error:
        print(f"error: {error}")
        sys.exit(1)
