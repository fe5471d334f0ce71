"""Post script of the ring_step bench: the kicked ring's frequency against the step.

At each input: f_VIN_mhz, RING's frequency by the benches' settling rule where two
WINDOW-period windows agree (else from the last window); spread_ring_VIN_pct and
spread_p0_VIN_pct, the spread (largest minus smallest) of single periods after the
first four, on RING and on the phase p0, in % of their mean; windows_VIN_pct, the
difference of the first two WINDOW-period windows of RING in %; points_VIN, the accepted
time points. A design bench: a spread or a window difference is printed, not judged.
"""
import waves

VIN = ["0.15", "0.2", "0.35", "0.5", "0.55"]


def spread(edges):
    periods = [b - a for a, b in zip(edges, edges[1:])][waves.SKIP:]
    if len(periods) < 2 * waves.WINDOW:
        raise waves.BenchError(f"only {len(periods)} periods after the kick")
    mean = sum(periods) / len(periods)
    return (max(periods) - min(periods)) / mean * 100


def body():
    half = waves.vdd() / 2
    for vin in VIN:
        data = waves.read(f"step_{vin}")
        tag = vin.replace(".", "p")
        ring = waves.crossings(data["time"], data["v(ring)"], half)
        p0 = waves.crossings(data["time"], data["v(xdut.p0)"], half)
        first = [waves.WINDOW / (ring[s + waves.WINDOW] - ring[s]) for s in (waves.SKIP, waves.SKIP + waves.WINDOW)]
        try:
            f = waves.settled_frequency(ring, f"step_{vin}")
        except waves.BenchError:
            f = first[-1]
        waves.say(f"f_{tag}_mhz", f / 1e6)
        waves.say(f"spread_ring_{tag}_pct", spread(ring))
        waves.say(f"spread_p0_{tag}_pct", spread(p0))
        waves.say(f"windows_{tag}_pct", abs(first[1] / first[0] - 1) * 100)
        waves.say(f"points_{tag}", len(data["time"]))


waves.main(body)
